#include "tone.h"

#include <cmath>
#include <limits>
#include <stdexcept>

std::complex<double> tone_in(const std::vector<double>& x, double f, double fs) {
  const size_t n = x.size();
  if (!(fs > 0) || !(f > 0) || !(f < fs / 2)) throw std::invalid_argument("a tone needs 0 < f < fs / 2");
  double periods = n * f / fs;
  long m = std::lround(periods);
  if (m < 1 || std::fabs(periods - m) > 1e-6 * periods)
    throw std::invalid_argument("the record does not hold a whole number of the tone's periods");

  // angles from the integer m k mod n, exact however long the record
  std::complex<double> sum = 0;
  for (size_t k = 0; k < n; k++) {
    if (!std::isfinite(x[k])) throw std::invalid_argument("a record with a value that is not a number");
    double angle = 2 * M_PI * static_cast<double>((m * static_cast<long>(k)) % static_cast<long>(n)) / n;
    sum += x[k] * std::polar(1.0, -angle);
  }
  return std::complex<double>(0, 2.0 / n) * sum;
}

double minus_3db(const std::vector<double>& f, const std::vector<double>& gain) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  if (f.size() != gain.size() || f.size() < 2) throw std::invalid_argument("-3 dB needs two gains or more, one a frequency");
  for (size_t i = 0; i < f.size(); i++) {
    if (!(f[i] > 0) || !std::isfinite(f[i]) || (i > 0 && !(f[i] > f[i - 1])))
      throw std::invalid_argument("-3 dB needs positive frequencies in rising order");
    if (!std::isnan(gain[i]) && !(gain[i] > 0)) throw std::invalid_argument("a gain of zero or less");
  }
  for (double g : gain)
    if (std::isnan(g)) return nan;

  const double level = std::log(1 / std::sqrt(2.0));
  for (size_t i = 0; i + 1 < f.size(); i++) {
    double above = std::log(gain[i]), below = std::log(gain[i + 1]);
    if (above >= level && below < level) {
      double share = (level - above) / (below - above);
      return std::exp(std::log(f[i]) + share * (std::log(f[i + 1]) - std::log(f[i])));
    }
    if (above < level) return nan;
  }
  return nan;
}
