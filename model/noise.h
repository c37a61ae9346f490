#pragma once
#include <cstdint>
#include <random>
#include <vector>

class Gauss {
 public:
  explicit Gauss(uint64_t seed) : engine_(seed) {}
  double operator()(double sigma) { return sigma > 0 ? sigma * normal_(engine_) : 0.0; }

 private:
  std::mt19937_64 engine_;
  std::normal_distribution<double> normal_;
};

// DCO frequency noise, held for one reference period T: white FM of one-sided density s_white
// (Hz^2/Hz) and flicker FM s_white f_corner / f, the latter as a bank of first-order processes with
// poles two a decade, each of variance s_white f_corner ln(ratio)
class FmNoise {
 public:
  FmNoise(double s_white, double f_corner, double period, uint64_t seed);
  double next();

 private:
  Gauss gauss_;
  double white_sigma_;
  std::vector<double> rho_, drive_, state_;
};

// one-sided white-FM density of a DCO from its L(1 MHz) in dBc/Hz
double white_fm_density(double l1mhz_dbc);
