#include "linear.h"

#include <cmath>
#include <stdexcept>

using cplx = std::complex<double>;

double LinearLoop::kbb() const { return k_bb > 0 ? k_bb : std::sqrt(2 / M_PI) / sigma_t; }

cplx LinearLoop::filter(double f) const {
  cplx s(0, 2 * M_PI * f);
  cplx h = beta + ki * f_ref / s;
  if (a > 0) h /= 1.0 + s / (-std::log(1 - a) * f_ref);
  return h;
}

cplx LinearLoop::open(double f) const {
  cplx s(0, 2 * M_PI * f);
  if (!sampled) return kbb() * filter(f) * k_dco * std::exp(-s * delay) / (f_dco * s);

  // the code changes half a period after the edge and the ring follows settle later
  double period = 1 / f_ref, old_share = delay / period - 0.5;
  if (!(old_share >= 0 && old_share <= 1)) throw std::domain_error("sampled loop: delay must lie in T/2 to 3T/2");
  cplx z1 = std::exp(-s * period);
  double weight = a > 0 ? a : 1;   // a = 0: no pole, y follows u
  cplx code = (beta + ki * z1 / (1.0 - z1)) * weight * z1 / (1.0 - (1 - weight) * z1);
  cplx phase = k_dco * period / f_dco * (old_share * z1 + (1 - old_share)) / (1.0 - z1);
  return kbb() * code * phase;
}

double LinearLoop::unity() const {
  double low = 1e3, high = f_ref;
  for (int i = 0; i < 200; i++) {
    double mid = std::sqrt(low * high);
    (std::abs(open(mid)) > 1 ? low : high) = mid;
  }
  return std::sqrt(low * high);
}

double LinearLoop::phase_margin() const {
  return 180 + std::arg(open(unity())) * 180 / M_PI;
}

double LinearLoop::bandwidth() const {
  double f = 1e3;
  while (f < f_ref) {
    cplx l = open(f);
    if (std::abs(l / (1.0 + l)) < 1 / std::sqrt(2.0)) break;
    f *= 1.001;
  }
  return f;
}

double LinearLoop::s_df(double f, Part part) const {
  cplx l = open(f);
  double g = std::norm(k_dco * filter(f) / (1.0 + l));
  double sign = sign_time(), white = 2 * time_noise * time_noise / f_ref, dco = dco_time(f);
  switch (part) {
    case Part::sign: return g * kbb() * kbb() * sign;
    case Part::white: return g * kbb() * kbb() * white;
    case Part::dco: return g * kbb() * kbb() * dco;
    default: return g * kbb() * kbb() * (sign + white + dco);
  }
}

cplx LinearLoop::closed(double f) const {
  cplx l = open(f);
  return l / (1.0 + l);
}

double LinearLoop::dco_time(double f) const {
  return s_dco * (1 + f_corner / f) / (f_dco * f_dco * 4 * M_PI * M_PI * f * f);
}

double LinearLoop::sign_time() const { return 2 * (1 - 2 / M_PI) / f_ref / (kbb() * kbb()); }

double LinearLoop::sigma_df(double f_max) const { return std::sqrt(variance(f_max)); }

double LinearLoop::variance(double f_max, Part part) const {
  if (!(f_max > f_low)) throw std::invalid_argument("sigma_df needs an upper limit above f_low");
  const int points = 20000;
  double ratio = std::pow(f_max / f_low, 1.0 / points), sum = 0;
  double f = f_low, before = s_df(f, part);
  for (int i = 0; i < points; i++) {
    double next = f * ratio, after = s_df(next, part);
    sum += 0.5 * (before + after) * (next - f);
    f = next;
    before = after;
  }
  return sum;
}

double LinearLoop::dco_over_sign() const {
  return variance(f_ref / 2, Part::dco) / variance(f_ref / 2, Part::sign);
}
