#pragma once
#include <complex>
#include <vector>

double mean(const std::vector<double>& x);
double rms(const std::vector<double>& x);  // about the mean
double worst(const std::vector<double>& values);  // largest; NaN if any is NaN or none given
double least(const std::vector<double>& values);  // smallest, the same way
double farthest(const std::vector<double>& values, double centre);  // by ratio from centre; NaN as worst

void fft(std::vector<std::complex<double>>& x);  // in place, length a power of two

// one-sided density by Welch (Hann, half overlap, segment a power of two), bin width fs / segment
std::vector<double> psd(const std::vector<double>& x, double fs, size_t segment);
double band_power(const std::vector<double>& density, double fs, size_t segment, double f_low, double f_high);

// rms of x (seconds, sampled at fs) from f_low to f_high
double integrated_rms(const std::vector<double>& x, double fs, size_t segment, double f_low, double f_high);

struct Spur {
  double dbc = -400;
  int harmonic = 0;      // of fs / period
};

// worst sideband of a phase record (rad) whose pattern repeats every period samples: the record is
// averaged over its whole periods, and each harmonic of amplitude A gives two sidebands of A/2
Spur worst_spur(const std::vector<double>& phase_rad, int period);
