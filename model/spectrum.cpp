#include "spectrum.h"

#include <cmath>
#include <limits>
#include <stdexcept>

double mean(const std::vector<double>& x) {
  if (x.empty()) throw std::invalid_argument("mean of an empty record");
  double sum = 0;
  for (double v : x) sum += v;
  return sum / x.size();
}

double rms(const std::vector<double>& x) {
  double m = mean(x), sum = 0;
  for (double v : x) sum += (v - m) * (v - m);
  return std::sqrt(sum / x.size());
}

double worst(const std::vector<double>& values) {
  if (values.empty()) return std::numeric_limits<double>::quiet_NaN();
  double w = -std::numeric_limits<double>::infinity();
  for (double v : values) {
    if (std::isnan(v)) return v;
    w = std::max(w, v);
  }
  return w;
}

double least(const std::vector<double>& values) {
  std::vector<double> negated;
  for (double v : values) negated.push_back(-v);
  return -worst(negated);
}

double farthest(const std::vector<double>& values, double centre) {
  if (values.empty()) return std::numeric_limits<double>::quiet_NaN();
  double pick = values[0];
  for (double v : values) {
    if (std::isnan(v) || !(v > 0)) return std::numeric_limits<double>::quiet_NaN();
    if (std::fabs(std::log(v / centre)) > std::fabs(std::log(pick / centre))) pick = v;
  }
  return pick;
}

void fft(std::vector<std::complex<double>>& x) {
  size_t n = x.size();
  if (n == 0 || (n & (n - 1))) throw std::invalid_argument("fft length is not a power of two");
  for (size_t i = 1, j = 0; i < n; i++) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(x[i], x[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    std::complex<double> w = std::polar(1.0, -2 * M_PI / len);
    for (size_t i = 0; i < n; i += len) {
      std::complex<double> wk = 1;
      for (size_t k = 0; k < len / 2; k++, wk *= w) {
        std::complex<double> a = x[i + k], b = x[i + k + len / 2] * wk;
        x[i + k] = a + b;
        x[i + k + len / 2] = a - b;
      }
    }
  }
}

std::vector<double> psd(const std::vector<double>& x, double fs, size_t segment) {
  if (segment < 16 || (segment & (segment - 1))) throw std::invalid_argument("segment is not a power of two");
  if (x.size() < segment) throw std::invalid_argument("record shorter than one segment");
  std::vector<double> window(segment);
  double power = 0;
  for (size_t i = 0; i < segment; i++) {
    window[i] = 0.5 - 0.5 * std::cos(2 * M_PI * i / segment);
    power += window[i] * window[i];
  }
  std::vector<double> density(segment / 2 + 1, 0.0);
  int count = 0;
  for (size_t start = 0; start + segment <= x.size(); start += segment / 2) {
    double m = 0;
    for (size_t i = 0; i < segment; i++) m += x[start + i];
    m /= segment;
    std::vector<std::complex<double>> buffer(segment);
    for (size_t i = 0; i < segment; i++) buffer[i] = (x[start + i] - m) * window[i];
    fft(buffer);
    for (size_t i = 0; i <= segment / 2; i++) density[i] += std::norm(buffer[i]);
    count++;
  }
  for (size_t i = 0; i <= segment / 2; i++) {
    double one_sided = (i == 0 || i == segment / 2) ? 1.0 : 2.0;
    density[i] *= one_sided / (fs * power * count);
  }
  return density;
}

double band_power(const std::vector<double>& density, double fs, size_t segment, double f_low, double f_high) {
  double bin = fs / segment, sum = 0;
  for (size_t i = 0; i < density.size(); i++) {
    double f = i * bin;
    if (f >= f_low && f <= f_high) sum += density[i] * bin;
  }
  return sum;
}

double integrated_rms(const std::vector<double>& x, double fs, size_t segment, double f_low, double f_high) {
  return std::sqrt(band_power(psd(x, fs, segment), fs, segment, f_low, f_high));
}

Spur worst_spur(const std::vector<double>& phase_rad, int period) {
  if (period < 2) throw std::invalid_argument("a spur needs a period of two samples or more");
  size_t periods = phase_rad.size() / period;
  if (periods < 1) throw std::invalid_argument("record shorter than one period");
  std::vector<double> fold(period, 0.0);
  for (size_t j = 0; j < periods * period; j++) fold[j % period] += phase_rad[j];
  for (double& v : fold) v /= periods;
  Spur out;
  for (int n = 1; n <= period / 2; n++) {
    std::complex<double> sum = 0;
    for (int j = 0; j < period; j++) sum += fold[j] * std::polar(1.0, -2 * M_PI * double(n) * j / period);
    double amplitude = (2 * n == period ? 1.0 : 2.0) * std::abs(sum) / period;
    double dbc = 20 * std::log10(std::max(amplitude / 2, 1e-20));
    if (dbc > out.dbc) out = {dbc, n};
  }
  return out;
}
