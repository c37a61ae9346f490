#pragma once
#include <complex>

// the linearised loop in continuous time: detector K_bb = sqrt(2/pi) / sigma_t, filter
// (beta + ki / (s T)) / (1 + s / w_p) with w_p = -ln(1 - a) / T (a = 0: plain PI), DCO K_dco / s on
// the time error, and the loop's delay. With sampled set, the open loop is the clocked one instead:
// integral ki z^-1 / (1 - z^-1), pole a z^-1 / (1 - (1 - a) z^-1) as the filter's register takes it,
// and the DCO's phase over each period from the old code until delay - T/2 after the edge and the new
// one after; valid below f_ref / 2
struct LinearLoop {
  enum class Part { all, sign, white, dco };  // sigma_df's noise sources, one or all
  static constexpr double f_low = 1e3;        // sigma_df's lower limit, Hz

  double f_ref = 100e6;
  double sigma_t = 3e-12;
  double beta = 3.75, ki = 3.75 / 64;  // fine LSB
  double a = 0.5;
  double k_dco = 36e3;                  // Hz per fine LSB
  double f_dco = 2.875e9;
  double delay = 10e-9;                 // detector edge to frequency change, hold included
  bool sampled = false;
  double k_bb = 0;                      // the detector's gain, 1/s; 0: sqrt(2/pi) / sigma_t

  // noise at the detector: the sign's own (1 - 2/pi a decision) and white time noise
  double time_noise = 0;                // rms, s, a decision
  double s_dco = 0, f_corner = 0;       // DCO's white FM density (Hz^2/Hz) and flicker corner

  double kbb() const;
  std::complex<double> filter(double f) const;
  std::complex<double> open(double f) const;
  double unity() const;                 // |L| = 1
  double phase_margin() const;          // degrees
  double bandwidth() const;             // closed loop, reference to output phase, -3 dB
  double s_df(double f, Part part = Part::all) const;  // density of K_dco y, Hz^2/Hz
  std::complex<double> closed(double f) const;  // L / (1 + L): detector input to output edge
  double dco_time(double f) const;      // free-running DCO's edge time density, s^2/Hz
  double sign_time() const;             // the sign's own noise referred to the detector input, s^2/Hz
  double sigma_df(double f_max) const;  // from f_low
  double variance(double f_max, Part part = Part::all) const;  // sigma_df^2 from f_low, one part
  double dco_over_sign() const;         // the DCO's part of sigma_df^2 over the sign's, f_low to f_ref / 2
};
