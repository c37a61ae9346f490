#include "dco.h"

#include <algorithm>
#include <cmath>

Tuning::Tuning(const Params& params) : params_(params), listed_(64), scale_(64, 1.0) {
  auto mid = [&](int b) { return 0.5 * (params.band_f0[b] + params.band_f2047[b]); };
  for (int b = 0; b < 64; b++) {
    int best = 0;
    for (size_t i = 0; i < params.fine.size(); i++)
      if (std::abs(params.fine[i].band - b) < std::abs(params.fine[best].band - b)) best = static_cast<int>(i);
    listed_[b] = best;
    double ratio = mid(b) / mid(params.fine[best].band);
    scale_[b] = params.fine[best].band == b ? 1.0 : ratio * ratio;
  }
}

double Tuning::freq(int band, int fine) const {
  band = std::clamp(band, 0, 63);
  fine = std::clamp(fine, 0, 2047);
  const FineTable& t = params_.fine[listed_[band]];
  double df = 0;
  for (int i = 0; i < 15; i++)
    if ((fine >> 7) > i) df += t.therm[i];
  if (t.node) {
    // the binary node's pull grows with the square of the frequency at its lines
    double at = t.f0, measured = t.f0;
    for (int i = 0; i < 15; i++) {
      if ((fine >> 7) > i) at += t.therm[i];
      if (t.lines_in > i) measured += t.therm[i];
    }
    double ratio = at / measured;
    df += t.curve[fine & 127] * ratio * ratio;
  } else {
    for (int j = 0; j < 7; j++)
      if (fine & (1 << j)) df += t.bin[j];
  }
  double f0 = t.band == band ? t.f0 : params_.band_f0[band];
  return f0 + scale_[band] * df;
}

double Tuning::freq(int band, double y) const {
  y = std::clamp(y, 0.0, 2047.0);
  int low = std::min(static_cast<int>(y), 2046);
  double f_low = freq(band, low);
  return f_low + (y - low) * (freq(band, low + 1) - f_low);
}

double Tuning::step_max(int band) const {
  double worst = 0;
  for (int c = 0; c < 2047; c++) worst = std::max(worst, std::fabs(freq(band, c + 1) - freq(band, c)));
  return worst;
}

double Tuning::step_mean(int band) const {
  return (freq(band, 2047) - freq(band, 0)) / 2047;
}

int Tuning::band_for(double f) const {
  int best = 0;
  double room = -1e30;
  for (int b = 0; b < 64; b++) {
    double low = freq(b, 0), high = freq(b, 2047);
    double r = std::min(f - low, high - f) / (high - low);
    if (r > room) room = r, best = b;
  }
  return best;
}

double Tuning::code_for(int band, double f) const {
  double low = 0, high = 2047;
  for (int i = 0; i < 40; i++) {
    double mid = 0.5 * (low + high);
    (freq(band, mid) < f ? low : high) = mid;
  }
  return 0.5 * (low + high);
}

void Dco::start(double t, double phi, double f) {
  t_ = t;
  phi_ = phi;
  f_from_ = f_to_ = f;
  t_move_ = t;
}

double Dco::freq_at(double t) const {
  double f;
  if (t < t_move_) f = f_from_;
  else if (tau_ <= 0) f = f_to_;
  else f = f_to_ + (f_from_ - f_to_) * std::exp(-(t - t_move_) / tau_);
  return f + noise_ + offset_ + drift_ * (t - t_drift_);
}

// the move starts delay after the code change; retune is called at that moment by the loop
void Dco::retune(double f_new) {
  f_from_ = freq_at(t_) - noise_ - offset_ - drift_ * (t_ - t_drift_);
  f_to_ = f_new;
  t_move_ = t_;
}

// from now on the ring drifts at rate (Hz/s), as with temperature
void Dco::set_drift(double rate) {
  f_from_ += drift_ * (t_ - t_drift_);
  f_to_ += drift_ * (t_ - t_drift_);
  drift_ = rate;
  t_drift_ = t_;
}

double Dco::phase_at(double t) const {
  double span = t - t_;
  double phi = phi_ + (f_to_ + noise_ + offset_) * span + 0.5 * drift_ * span * (t + t_ - 2 * t_drift_);
  if (tau_ > 0)
    phi += (f_from_ - f_to_) * tau_ * (std::exp(-(t_ - t_move_) / tau_) - std::exp(-(t - t_move_) / tau_));
  return phi;
}

double Dco::time_of(double phi) const {
  double t = t_ + (phi - phi_) / freq_at(t_);
  for (int i = 0; i < 6; i++) {
    double error = phase_at(t) - phi;
    t -= error / freq_at(t);
    if (std::fabs(error) < 1e-9) break;
  }
  return std::max(t, t_);
}

void Dco::advance(double t) {
  phi_ = phase_at(t);
  t_ = t;
}
