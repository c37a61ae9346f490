#include "noise.h"

#include <cmath>

double white_fm_density(double l1mhz_dbc) {
  // L = S_phi / 2 and S_df = f^2 S_phi
  return 2 * std::pow(10.0, l1mhz_dbc / 10) * 1e12;
}

FmNoise::FmNoise(double s_white, double f_corner, double period, uint64_t seed)
    : gauss_(seed), white_sigma_(std::sqrt(s_white / (2 * period))) {
  if (f_corner <= 0 || s_white <= 0) return;
  const double ratio = std::sqrt(10.0);
  double each = std::sqrt(s_white * f_corner * std::log(ratio));
  for (double f = 100.0; f < 0.05 / period; f *= ratio) {
    double rho = std::exp(-2 * M_PI * f * period);
    rho_.push_back(rho);
    drive_.push_back(each * std::sqrt(1 - rho * rho));
    state_.push_back(gauss_(each));
  }
}

double FmNoise::next() {
  double df = gauss_(white_sigma_);
  for (size_t i = 0; i < state_.size(); i++) {
    state_[i] = rho_[i] * state_[i] + gauss_(drive_[i]);
    df += state_[i];
  }
  return df;
}
