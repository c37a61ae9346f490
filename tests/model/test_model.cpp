#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "bbpd.h"
#include "check.h"
#include "dco.h"
#include "divider.h"
#include "dtc.h"
#include "linear.h"
#include "noise.h"
#include "params.h"
#include "spectrum.h"
#include "tone.h"

namespace {

bool throws(const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception&) {
    return true;
  }
  return false;
}

std::string root;

std::string write_file(const std::string& name, const std::string& text) {
  std::string path = "build/model/" + name;
  std::ofstream(path) << text;
  return path;
}

std::string nominal_text() {
  std::ifstream in(root + "tests/cases/model_nominal.json");
  return std::string(std::istreambuf_iterator<char>(in), {});
}

std::vector<double> tone(int length, int period, int harmonic, double amplitude, double phase) {
  std::vector<double> x(length);
  for (int k = 0; k < length; k++) x[k] = amplitude * std::sin(2 * M_PI * harmonic * k / period + phase);
  return x;
}

void spur_tests() {
  // a tone of 0.01 rad gives two sidebands of 0.005 rad: -46.02 dBc
  Spur s = worst_spur(tone(4096, 64, 1, 0.01, 0.3), 64);
  check(near(s.dbc, -46.02, 0.05) && s.harmonic == 1, "spur: 0.01 rad tone reads -46.02 dBc (" + std::to_string(s.dbc) + ")");
  Spur twice = worst_spur(tone(4096, 64, 1, 0.02, 0.3), 64);
  check(near(twice.dbc - s.dbc, 6.02, 0.05), "spur: twice the amplitude reads 6.02 dB more");

  // the worst of two unequal tones, in both orders
  std::vector<double> a = tone(8192, 1024, 1, 0.004, 0), b = tone(8192, 1024, 7, 0.001, 1);
  std::vector<double> ab(8192), ba(8192);
  for (int k = 0; k < 8192; k++) ab[k] = a[k] + b[k];
  a = tone(8192, 1024, 1, 0.001, 0), b = tone(8192, 1024, 7, 0.004, 1);
  for (int k = 0; k < 8192; k++) ba[k] = a[k] + b[k];
  Spur first = worst_spur(ab, 1024), second = worst_spur(ba, 1024);
  check(first.harmonic == 1 && near(first.dbc, 20 * std::log10(0.002), 0.05), "spur: larger tone at the 1st harmonic found");
  check(second.harmonic == 7 && near(second.dbc, 20 * std::log10(0.002), 0.05), "spur: larger tone at the 7th harmonic found");

  // a tone at half the sampling rate (28.5)
  std::vector<double> half(4096);
  for (int k = 0; k < 4096; k++) half[k] = (k % 2 ? -0.01 : 0.01);
  check(near(worst_spur(half, 2).dbc, -46.02, 0.05), "spur: tone at fs/2 reads its amplitude");

  // noise that is not periodic averages down
  Gauss g(5);
  std::vector<double> noise(1 << 16);
  for (double& v : noise) v = g(0.01);
  check(worst_spur(noise, 4).dbc < -70, "spur: white noise of 0.01 rad over 2^16 samples reads below -70 dBc");

  check(throws([] { worst_spur(std::vector<double>(10, 0.0), 64); }), "spur: a record shorter than a period fails");
  check(throws([] { worst_spur(std::vector<double>(10, 0.0), 1); }), "spur: a period of one sample fails");
}

void tone_tests() {
  // 1 ps at 30 deg on the record's 300th bin in 2 ps of white noise: the noise reads about 1.6%
  const double fs = 100e6, f = 300 * fs / 65536, amplitude = 1e-12, phase = M_PI / 6;
  const std::complex<double> want = std::polar(amplitude, phase);
  Gauss g(3);
  std::vector<double> x(65536), doubled(65536), negated(65536), cosine(65536), crowded(65536);
  for (size_t k = 0; k < x.size(); k++) {
    double n = g(2e-12), wt = 2 * M_PI * f * k / fs;
    x[k] = amplitude * std::sin(wt + phase) + n;
    doubled[k] = 2 * amplitude * std::sin(wt + phase) + n;
    negated[k] = -amplitude * std::sin(wt + phase) + n;
    cosine[k] = amplitude * std::cos(wt + phase) + n;
    crowded[k] = x[k] + 10 * amplitude * std::sin(2 * M_PI * 305 * k / 65536.0);
  }
  auto off = [&](const std::vector<double>& record) { return std::abs(tone_in(record, f, fs) - want) / amplitude; };
  check(off(x) < 0.05, "tone: 1 ps at 30 deg in 2 ps of noise reads within 5% (" + std::to_string(off(x)) + ")");
  check(off(doubled) > 0.5 && near(std::abs(tone_in(doubled, f, fs)) / amplitude, 2, 0.1),
        "tone: twice the tone reads twice, not the tone");
  check(off(negated) > 1.5 && near(std::arg(tone_in(negated, f, fs)), phase - M_PI, 0.05),
        "tone: the tone with its sign swapped reads 180 deg away");
  check(off(cosine) > 1 && near(std::arg(tone_in(cosine, f, fs)), phase + M_PI / 2, 0.05),
        "tone: a cosine reads 90 deg ahead of the sine");
  check(off(crowded) < 0.05, "tone: ten times the tone five bins away does not leak in");

  check(throws([&] { tone_in(x, f * 300.5 / 300, fs); }), "tone: a record of 300.5 periods fails");
  check(throws([&] { tone_in({}, f, fs); }), "tone: an empty record fails");
  check(throws([&] { tone_in(x, fs / 2, fs); }) && throws([&] { tone_in(x, 0, fs); }),
        "tone: a tone at 0 or at fs / 2 fails");
  std::vector<double> holed = x;
  holed[100] = NAN;
  check(throws([&] { tone_in(holed, f, fs); }), "tone: a record with a nan fails");

  // first order at 1.2 MHz read at 0.5, 0.7, 1, 1.4 and 2 MHz
  const std::vector<double> tones = {0.5e6, 0.7e6, 1e6, 1.4e6, 2e6};
  auto first_order = [&](double corner) {
    std::vector<double> gain;
    for (double t : tones) gain.push_back(1 / std::sqrt(1 + t * t / (corner * corner)));
    return gain;
  };
  double f3 = minus_3db(tones, first_order(1.2e6));
  check(near(f3 / 1.2e6, 1, 0.05), "-3 dB: first order at 1.2 MHz reads within 5% (" + std::to_string(f3 / 1e6) + " MHz)");
  check(near(minus_3db(tones, first_order(0.6e6)) / 0.6e6, 1, 0.05), "-3 dB: half the corner reads half");
  check(std::isnan(minus_3db(tones, first_order(2.4e6))), "-3 dB: twice the corner, beyond the tones, is nan");
  check(std::isnan(minus_3db(tones, first_order(0.3e6))), "-3 dB: a corner below the tones is nan");
  std::vector<double> peaked = {1.1, 1.2, 0.9, 0.6, 0.3};
  check(minus_3db(tones, peaked) > 1e6 && minus_3db(tones, peaked) < 1.4e6, "-3 dB: peaking above 1 is passed over");
  check(std::isnan(minus_3db(tones, {1, 0.9, NAN, 0.5, 0.3})), "-3 dB: a gain not measured is nan");
  check(throws([&] { minus_3db({1e6, 0.7e6, 2e6}, {1, 0.5, 0.3}); }), "-3 dB: frequencies out of order fail");
  check(throws([&] { minus_3db(tones, {1, 0.5}); }), "-3 dB: a gain missing fails");
  check(throws([&] { minus_3db(tones, {1, 0.9, -0.8, 0.5, 0.3}); }), "-3 dB: a negative gain fails");
}

void density_tests() {
  const double fs = 100e6, sigma = 1e-12;
  Gauss g(11);
  std::vector<double> white(1 << 18);
  for (double& v : white) v = g(sigma);
  double all = integrated_rms(white, fs, 1 << 12, 0, fs / 2);
  double half = integrated_rms(white, fs, 1 << 12, 0, fs / 4);
  check(near(all / sigma, 1, 0.02), "density: white noise integrates to its variance (" + std::to_string(all / sigma) + ")");
  check(near(half / sigma, std::sqrt(0.5), 0.02), "density: half the band holds half the variance");

  std::vector<double> d = psd(white, fs, 1 << 12);
  double level = band_power(d, fs, 1 << 12, 1e6, 49e6) / 48e6;
  check(near(level / (2 * sigma * sigma / fs), 1, 0.03), "density: one-sided level is 2 sigma^2 / fs");

  // a 1 ps sine at 1 MHz: rms 0.707 ps inside the band, nothing outside
  std::vector<double> sine(1 << 17);
  for (size_t k = 0; k < sine.size(); k++) sine[k] = 1e-12 * std::sin(2 * M_PI * 1e6 * k / fs);
  check(near(integrated_rms(sine, fs, 1 << 14, 1e4, 5e7) / 1e-12, std::sqrt(0.5), 0.01), "density: 1 ps sine at 1 MHz reads 0.707 ps rms");
  check(integrated_rms(sine, fs, 1 << 14, 2e6, 5e7) < 0.02e-12, "density: the same sine outside the band reads nothing");
  std::vector<double> doubled = sine;
  for (double& v : doubled) v *= 2;
  check(near(integrated_rms(doubled, fs, 1 << 14, 1e4, 5e7) / integrated_rms(sine, fs, 1 << 14, 1e4, 5e7), 2, 0.01),
        "density: twice the amplitude reads twice the rms");

  check(throws([] { psd(std::vector<double>(100, 0.0), 1e8, 1 << 12); }), "density: a record shorter than a segment fails");
  check(throws([] { psd(std::vector<double>(1 << 14, 0.0), 1e8, 1000); }), "density: a segment that is not a power of two fails");
  check(near(rms({1, 3, 1, 3}), 1, 1e-12), "rms is taken about the mean");
}

void worst_tests() {
  check(worst({1, 3, 2}) == 3 && worst({3, 1, 2}) == 3 && worst({2, 1, 3}) == 3, "worst: the largest in every order");
  check(std::isnan(worst({1, NAN, 2})), "worst: a value that could not be measured fails the whole");
  check(std::isnan(worst({})), "worst: nothing measured fails");
  check(least({1, 3, 2}) == 1 && least({3, 1, 2}) == 1 && least({2, 3, 1}) == 1, "least: the smallest in every order");
  check(std::isnan(least({1, NAN, 2})) && std::isnan(least({})), "least: a value not measured, or none, fails");
  check(farthest({0.95, 1.08, 1.02}, 1) == 1.08 && farthest({1.08, 0.95, 1.02}, 1) == 1.08,
        "farthest: the ratio farthest from the centre in both orders");
  check(farthest({2.1e6, 3.9e6}, 3e6) == 2.1e6 && farthest({3.9e6, 2.1e6}, 3e6) == 2.1e6,
        "farthest: measured by ratio, so 2.1 is farther from 3 than 3.9 is");
  check(std::isnan(farthest({1.0, NAN, 1.2}, 1)) && std::isnan(farthest({1.0, 0.0}, 1)),
        "farthest: a value not measured fails the whole");
}

void linear_tests() {
  LinearLoop m;
  m.sigma_t = 3e-12;
  m.beta = 3.75;
  m.ki = 3.75 / 64;
  m.k_dco = 36.1e3;
  m.f_dco = 2.875e9;
  double f_u = std::sqrt(2 / M_PI) * m.beta * m.k_dco / (2 * M_PI * m.sigma_t * m.f_dco);
  check(near(m.unity() / f_u, 1, 0.05), "linear: unity gain at sqrt(2/pi) df_p / (2 pi sigma_t f_dco) (" +
                                            std::to_string(m.unity() / 1e6) + " MHz)");
  double pm_plan = 90 - std::atan(m.ki * m.f_ref / (2 * M_PI * m.beta) / m.unity()) * 180 / M_PI -
                   std::atan(m.unity() / (std::log(2.0) * m.f_ref / (2 * M_PI))) * 180 / M_PI -
                   360 * m.unity() * m.delay;
  check(near(m.phase_margin(), pm_plan, 2), "linear: margin as the sum of the zero, pole and delay terms");
  LinearLoop doubled = m;
  doubled.beta *= 2;
  doubled.ki *= 2;
  check(near(doubled.unity() / m.unity(), 2, 0.1), "linear: twice beta gives twice the unity-gain frequency");

  // no pole, no delay: K (s + w_z) / s^2, with K = K_bb beta K_dco / f_dco and w_z = ki f_ref / beta
  LinearLoop second = m;
  second.a = 0;
  second.delay = 0;
  double k = m.kbb() * m.beta * m.k_dco / m.f_dco, w_z = m.ki * m.f_ref / m.beta;
  double w_n = std::sqrt(k * w_z), zeta = k / (2 * w_n), spread = 1 + 2 * zeta * zeta;
  double f_3db = w_n * std::sqrt(spread + std::sqrt(spread * spread + 1)) / (2 * M_PI);
  double w_u = std::sqrt((k * k + std::sqrt(k * k * k * k + 4 * k * k * w_z * w_z)) / 2);
  check(near(second.bandwidth() / f_3db, 1, 0.05), "linear: second-order -3 dB at w_n sqrt(1 + 2 zeta^2 + sqrt(...)) (" +
                                                       std::to_string(second.bandwidth() / 1e6) + " against " +
                                                       std::to_string(f_3db / 1e6) + " MHz)");
  check(near(second.unity() / (w_u / (2 * M_PI)), 1, 0.05), "linear: second-order unity gain in closed form");
  double pm_second = std::atan(w_u / w_z) * 180 / M_PI;
  check(near(second.phase_margin() / pm_second, 1, 0.05), "linear: second-order margin atan(w_u / w_z) (" +
                                                              std::to_string(second.phase_margin()) + " deg)");
  LinearLoop first = second;
  first.ki = 0;
  check(near(first.bandwidth() / (k / (2 * M_PI)), 1, 0.05) && near(first.unity() / (k / (2 * M_PI)), 1, 0.05),
        "linear: first-order -3 dB and unity gain both at K / 2 pi (" + std::to_string(first.bandwidth() / 1e6) + " MHz)");
  check(!near(first.bandwidth() / (2 * k / (2 * M_PI)), 1, 0.05), "linear: and not at twice that");

  // clocked loop: plain proportional path, unit detector gain, c = K_dco T / f_dco
  LinearLoop clocked = m;
  clocked.sampled = true;
  clocked.k_bb = 1;
  clocked.beta = 1;
  clocked.ki = 0;
  clocked.a = 0;
  double c = clocked.k_dco / clocked.f_ref / clocked.f_dco;
  clocked.delay = 1 / m.f_ref;   // the new code for the second half of each period
  std::complex<double> quarter = clocked.open(m.f_ref / 4);
  check(std::abs(quarter / c + 0.5) < 1e-9, "clocked: L(f_ref / 4) = -c / 2 with the code half a period late");
  clocked.delay = 0.5 / m.f_ref;  // the new code for the whole period
  quarter = clocked.open(m.f_ref / 4);
  check(std::abs(quarter / c - std::complex<double>(-0.5, -0.5)) < 1e-9,
        "clocked: L(f_ref / 4) = -(1 + j) c / 2 with the code on the edge");
  LinearLoop continuous = m, fast = m;
  fast.sampled = true;
  check(near(std::abs(fast.open(1e5) / continuous.open(1e5)), 1, 0.02) &&
            std::fabs(std::arg(fast.open(1e5) / continuous.open(1e5))) < 0.5 * M_PI / 180,
        "clocked: the continuous loop within 2% and 0.5 deg at 100 kHz");
  double lead = std::arg(fast.open(3e6) / continuous.open(3e6)) * 180 / M_PI;
  double pole_lead = 360 * 3e6 * 0.5 / m.f_ref;
  check(near(lead, pole_lead, 1.5), "clocked: the register's pole leads the continuous one by half a period at 3 MHz (" +
                                        std::to_string(lead) + " deg against " + std::to_string(pole_lead) + ")");
  LinearLoop measured = fast;
  measured.k_bb = 2 * fast.kbb();
  check(near(std::abs(measured.open(3e6) / fast.open(3e6)), 2, 1e-9), "clocked: a detector gain set replaces sqrt(2/pi) / sigma_t");

  LinearLoop plain = m;
  plain.a = 0;
  double growth_plain = plain.sigma_df(8 * m.f_ref) / plain.sigma_df(m.f_ref / 2);
  double growth_pole = m.sigma_df(8 * m.f_ref) / m.sigma_df(m.f_ref / 2);
  check(growth_plain > 3.5 && growth_plain < 4.1, "linear: plain PI sigma_df keeps growing (" + std::to_string(growth_plain) + ")");
  check(growth_pole < 1.1, "linear: with the pole it settles (" + std::to_string(growth_pole) + ")");
  // a = 1/2 and the sign noise alone: sigma_y near beta sqrt((1 - 2/pi) / 3), less the loop's share
  double open_loop = m.beta * m.k_dco * std::sqrt((1 - 2 / M_PI) / 3);
  check(m.sigma_df(m.f_ref / 2) < 1.1 * open_loop && m.sigma_df(m.f_ref / 2) > 0.7 * open_loop,
        "linear: sigma_df from the sign noise near beta sqrt((1 - 2/pi) / 3) LSB");

  // the sign's noise alone on a slow loop (sigma_t 300 ps, no integral): beta K_dco through the pole,
  // sigma_df^2 = (beta K_dco)^2 2 (1 - 2/pi) / f_ref f_p atan(f_max / f_p); plain PI grows as sqrt(f_max)
  LinearLoop slow = m;
  slow.sigma_t = 300e-12;
  slow.ki = 0;
  double f_p = std::log(2.0) * m.f_ref / (2 * M_PI);
  double open_pole = m.beta * m.k_dco * std::sqrt(2 * (1 - 2 / M_PI) / m.f_ref * f_p * std::atan(m.f_ref / 2 / f_p));
  check(near(slow.sigma_df(m.f_ref / 2) / open_pole, 1, 0.05), "linear: sigma_df of the sign noise through the pole in "
                                                                "closed form (" + std::to_string(slow.sigma_df(m.f_ref / 2) / open_pole) + ")");
  slow.a = 0;
  check(near(slow.sigma_df(8 * m.f_ref) / slow.sigma_df(m.f_ref / 2), 4, 0.2), "linear: plain PI on the sign noise grows as sqrt(f_max)");

  // the DCO's FM reaches K_dco y through L / (1 + L): all of it well inside the band, |L|^2 of it far above
  LinearLoop quiet = m, loud = m;
  loud.s_dco = white_fm_density(-90);
  loud.f_corner = 1e5;
  auto dco_part = [&](double f) { return loud.s_df(f) - quiet.s_df(f); };
  double inside = loud.s_dco * (1 + loud.f_corner / 1e4);
  check(near(dco_part(1e4) / inside, 1, 0.05), "linear: the DCO's term at 10 kHz is its own FM density (" +
                                                   std::to_string(dco_part(1e4) / inside) + ")");
  const double far = 40e6, w = 2 * M_PI * far;
  double l_far = m.kbb() * std::abs(std::complex<double>(m.beta, -m.ki * m.f_ref / w)) /
                 std::sqrt(1 + std::pow(far / f_p, 2)) * m.k_dco / (m.f_dco * w);
  double outside = loud.s_dco * (1 + loud.f_corner / far) * l_far * l_far;
  check(near(dco_part(far) / outside, 1, 0.05), "linear: the DCO's term at 40 MHz is its FM density times |L|^2 (" +
                                                    std::to_string(dco_part(far) / outside) + ")");
  LinearLoop louder = loud;
  louder.s_dco *= 2;
  check(near((louder.s_df(far) - quiet.s_df(far)) / dco_part(far), 2, 1e-6), "linear: twice the DCO's FM, twice its term");

  // the DCO's share of sigma_df^2 over the sign's on a first-order loop (no integral, pole or delay),
  // L = K / s: the DCO's FM meets |L / (1 + L)|^2 and the sign's noise (beta K_dco)^2 / |1 + L|^2
  LinearLoop shares = m;
  shares.ki = shares.a = shares.delay = 0;
  shares.s_dco = white_fm_density(-90);
  shares.f_corner = 2e5;
  shares.time_noise = 1e-12;
  double f_k = shares.kbb() * shares.beta * shares.k_dco / shares.f_dco / (2 * M_PI);
  double lo = LinearLoop::f_low, hi = shares.f_ref / 2, arc = std::atan(hi / f_k) - std::atan(lo / f_k);
  double dco_share = shares.s_dco * (f_k * arc + shares.f_corner / 2 *
                                     std::log(hi * hi / (hi * hi + f_k * f_k) * (lo * lo + f_k * f_k) / (lo * lo)));
  double sign_share = std::pow(shares.beta * shares.k_dco, 2) * 2 * (1 - 2 / M_PI) / shares.f_ref * (hi - lo - f_k * arc);
  check(near(shares.dco_over_sign() / (dco_share / sign_share), 1, 0.01),
        "linear: the DCO's share of sigma_df^2 over the sign's in closed form (" + std::to_string(shares.dco_over_sign()) +
            " against " + std::to_string(dco_share / sign_share) + ")");
  LinearLoop shares_loud = shares;
  shares_loud.s_dco *= 2;
  shares_loud.time_noise = 0;
  check(near(shares_loud.dco_over_sign() / shares.dco_over_sign(), 2, 1e-6),
        "linear: twice the DCO's FM, twice its share; the white time noise is in neither part");
  double parts = shares.variance(hi, LinearLoop::Part::sign) + shares.variance(hi, LinearLoop::Part::white) +
                 shares.variance(hi, LinearLoop::Part::dco);
  check(near(parts / shares.variance(hi), 1, 1e-9), "linear: sigma_df^2's parts add up to the whole");
  check(throws([&] { shares.variance(LinearLoop::f_low); }), "linear: sigma_df up to its own lower limit fails");

  // output noise by source
  check(near(std::abs(m.closed(1e4)), 1, 0.01) && std::abs(m.closed(40e6)) < 0.1,
        "linear: the detector's input reaches the output in band and not far above it");
  double sign_ps2 = m.sign_time() * m.f_ref / 2 * 1e24;
  check(near(sign_ps2, (M_PI / 2 - 1) * 9, 1e-6), "linear: the sign's noise is (pi/2 - 1) sigma_t^2 over f_ref / 2 (" +
                                                      std::to_string(sign_ps2) + " ps^2)");
  LinearLoop noisy = m;
  noisy.s_dco = white_fm_density(-90);
  double l_free = 10 * std::log10(std::pow(2 * M_PI * noisy.f_dco, 2) * noisy.dco_time(1e6) / 2);
  check(near(l_free, -90, 0.01), "linear: the free DCO's edge time reads its own L(1 MHz) (" + std::to_string(l_free) + ")");
  check(near(noisy.dco_time(1e5) / noisy.dco_time(1e6), 100, 1e-9), "linear: white FM falls 20 dB a decade");
  noisy.f_corner = 1e5;
  check(near(noisy.dco_time(1e5) / noisy.dco_time(1e6), 200 / 1.1, 1e-6), "linear: flicker FM adds its 1/f^3 part");
}

void divider_tests() {
  for (int p : {0, 12, 13, 14}) {
    Divider d;
    d.reset();
    d.latch(p);
    int last = -1, ck8 = 0, periods = 0, bad = 0;
    for (int c = 1; c < 2000; c++) {
      int e = d.step();
      if (e & Divider::ck8_rise) ck8++;
      if (e & Divider::out_rise) {
        if (last >= 0) {
          if (c - last != 16 + p || ck8 != 2 + (p >> 3)) bad++;
          periods++;
        }
        last = c;
        ck8 = 0;
      }
    }
    check(bad == 0 && periods > 50, "divider: p = " + std::to_string(p) + " divides by " + std::to_string(16 + p) +
                                        " with " + std::to_string(2 + (p >> 3)) + " ck8 pulses a period");
  }
}

void detector_tests() {
  Detector pd{0.5e-12, 5e-9};
  check(pd.lead(1e-12) && !pd.lead(0.3e-12) && !pd.lead(-1e-12), "detector: lead only past its offset");
  check(pd.lead(4.9e-9) && !pd.lead(5.1e-9), "detector: lead only within its window, half a period");
  check(pd.time_error(1e-12) < 0 && pd.time_error(-1e-12) > 0 && pd.time_error(0.5e-12) == 0,
        "detector: a leading edge is a negative time error, zero at the offset");
  Dtc dtc{{1e-10, 1.02e-10, 1.05e-10}};
  check(near(dtc.out(1e-9, 2, 0), 1.105e-9, 1e-18), "dtc: the code's delay from the table");
  check(throws([&] { dtc.out(0, 3, 0); }), "dtc: a code beyond the table fails");
}

void dco_tests() {
  Dco dco(0.3e-9, 0.35e-9);
  dco.start(0, 0, 2.8e9);
  dco.advance(1e-9);
  dco.retune(2.9e9);
  double t1 = 1e-9, phi = dco.phase(), dt = 1e-14;
  for (int i = 0; i < 500000; i++) phi += dco.freq_at(t1 + (i + 0.5) * dt) * dt;
  check(near(dco.phase_at(t1 + 5e-9), phi, 1e-6), "dco: phase through a move equals the integral of its frequency");
  double t = dco.time_of(dco.phase() + 7);
  check(near(dco.phase_at(t), dco.phase() + 7, 1e-9), "dco: time of a phase inverts the phase");
  check(near(dco.freq_at(t1 + 20e-9), 2.9e9, 1), "dco: settles to the new frequency");

  Dco drifting(0, 0);
  drifting.start(0, 0, 2.8e9);
  drifting.advance(1e-6);
  drifting.set_drift(20e6 / 1e-3);
  double before = drifting.phase();
  drifting.advance(1e-6 + 1e-4);
  check(near(drifting.phase() - before, 2.8e9 * 1e-4 + 0.5 * 2e10 * 1e-8, 1e-3),
        "dco: a 20 MHz/ms drift adds half the rate times the time squared");
  check(near(drifting.freq_at(drifting.now()), 2.8e9 + 2e6, 1e-3), "dco: and 2 MHz after 0.1 ms");
  drifting.retune(2.9e9);
  check(near(drifting.freq_at(drifting.now() + 1e-6), 2.9e9 + 2e6 + 2e4, 1e-3), "dco: a new code keeps the drift");

  Dco stepped(0.3e-9, 0.35e-9);
  stepped.start(0, 0, 2.8e9);
  stepped.advance(1e-6);
  stepped.set_offset(-42e6);
  before = stepped.phase();
  stepped.advance(2e-6);
  check(near(stepped.phase() - before, (2.8e9 - 42e6) * 1e-6, 1e-3), "dco: a -42 MHz step lowers the phase's slope");
  stepped.retune(2.9e9);
  check(near(stepped.freq_at(stepped.now() + 20e-9), 2.9e9 - 42e6, 1), "dco: a new code keeps the step");
}

void noise_tests() {
  const double period = 1e-8, s_white = white_fm_density(-92);
  check(near(10 * std::log10(s_white / 2 / 1e12), -92, 1e-9), "noise: white FM density from L(1 MHz)");
  FmNoise white(s_white, 0, period, 3);
  std::vector<double> df(1 << 17);
  for (double& v : df) v = white.next();
  double level = band_power(psd(df, 1 / period, 1 << 12), 1 / period, 1 << 12, 1e6, 4e7) / 3.9e7;
  check(near(level / s_white, 1, 0.05), "noise: white FM held a period has the density asked");
  FmNoise flicker(s_white, 1e6, period, 4);
  for (double& v : df) v = flicker.next();
  auto d = psd(df, 1 / period, 1 << 14);
  double at_30k = band_power(d, 1 / period, 1 << 14, 20e3, 40e3) / 20e3;
  double at_300k = band_power(d, 1 / period, 1 << 14, 200e3, 400e3) / 200e3;
  double want_30k = s_white * (1 + 1e6 / 30e3), want_300k = s_white * (1 + 1e6 / 300e3);
  check(near(at_30k / want_30k, 1, 0.3) && near(at_300k / want_300k, 1, 0.2),
        "noise: flicker FM follows s_white f_corner / f (" + std::to_string(at_30k / want_30k) + ", " +
            std::to_string(at_300k / want_300k) + ")");
}

std::string refusal(const std::string& path) {
  try {
    Params::load(path);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

// the load must fail, and its message must name the file and the problem
void refused(const std::string& name, const std::string& text, const std::string& word, const std::string& what) {
  std::string message = refusal(write_file(name, text));
  check(message.find(name) != std::string::npos && message.find(word) != std::string::npos,
        "params: " + what + " fails (" + (message.empty() ? "loaded" : message) + ")");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

void param_tests() {
  std::string good = nominal_text();
  check(!good.empty(), "params: the nominal file is readable");
  check(!throws([&] { Params::load(write_file("good.json", good)); }), "params: the nominal file loads");
  std::string missing = refusal("build/model/no_such_file.json");
  check(missing.find("no_such_file.json: cannot be opened") != std::string::npos, "params: a missing file fails (" + missing + ")");
  refused("cut.json", good.substr(0, good.size() / 2), "parse error at line", "a cut file");
  refused("garbled.json", replaced(good, "\"dtc\"", "\"dtx\""), "dtx is not a known key", "a misspelt block");
  std::string gone = good;
  size_t block = gone.find(",\n \"dtc\"");
  gone.erase(block, gone.find(']', block) + 4 - block);
  refused("gone.json", gone, "dtc is missing", "a missing block");
  std::string short_table = good;
  size_t at = short_table.find("\"delay_s\": [") + 12;
  short_table.erase(at, short_table.find(',', at) - at + 1);
  refused("short.json", short_table, "dtc.delay_s has 255 entries, not 256", "a DTC table of 255 codes");
  std::string therm = good;
  at = therm.find("\"therm_hz\": [", therm.find("\"band\": 34")) + 13;
  therm.erase(at, therm.find(',', at) - at + 1);
  refused("therm.json", therm, "dco.fine[1].therm_hz has 14 entries, not 15", "a fine table of 14 lines");
  std::string text = good;
  at = text.find("\"noise_rms_s\": ") + 15;
  text.replace(at, text.find(',', at) - at, "\"0.3 ps\"");
  refused("text.json", text, "bbpd.noise_rms_s is \"0.3 ps\", not a number", "a number given as text");
  refused("null.json", replaced(text, "\"0.3 ps\"", "null"), "bbpd.noise_rms_s is null, not a number", "a null number");
  refused("nan.json", replaced(text, "\"0.3 ps\"", "NaN"), "last read: '\"noise_rms_s\": N'", "a NaN");
  refused("huge.json", replaced(text, "\"0.3 ps\"", "1e999"), "number overflow parsing '1e999'", "a number beyond a double");
  refused("trailing.json", good + "}", "expected end of input", "trailing text");
  refused("not_json.json", "sprigclk tt\n", "parse error at line 1", "a file that is not JSON");
  refused("array.json", "[" + good + "]", "the file is an array, not an object", "a file holding an array");
  refused("lead.json", replaced(good, "\"lead_window_s\"", "\"lead_windw_s\""), "bbpd.lead_windw_s is not a known key",
          "a misspelt key");
  std::string offset = good;
  at = offset.find("\"offset_s\": ");
  offset.erase(at, offset.find(',', at) + 1 - at);
  refused("offset.json", offset, "bbpd.offset_s is missing", "a missing key");
  refused("release.json", replaced(good, "\"release_s\"", "\"relase_s\""), "div.relase_s is not a known key",
          "a misspelt optional key");
  refused("band.json", replaced(good, "\"band\": 34", "\"band\": 34.5"), "dco.fine[1].band = 34.5 is not an integer",
          "a band that is not an integer");
  refused("twice.json", replaced(good, "\"band\": 34", "\"band\": 35, \"band\": 34"), "dco.fine[1].band is given twice",
          "a repeated key");
  refused("range.json", replaced(good, "\"f_ref_hz\": ", "\"f_ref_hz\": -"), "f_ref_hz = -1e+08 is outside 1e+06 to 1e+09",
          "a negative reference");

  Params p = Params::load(root + "tests/cases/model_nominal.json");
  Tuning tuning(p);
  check(near(tuning.freq(34, 0), p.fine[1].f0, 1), "tuning: a listed band starts at its f0");
  check(near(tuning.freq(34, 128) - tuning.freq(34, 127), p.fine[1].therm[0] - 4575.8e3, 1),
        "tuning: the carry into the first line is the line less the binary weights");
  check(near(tuning.freq(34, 100.5), 0.5 * (tuning.freq(34, 100) + tuning.freq(34, 101)), 1e-3),
        "tuning: a fractional code lies between its codes");
  double ratio = (tuning.freq(20, 2047) - tuning.freq(20, 0)) / (tuning.freq(33, 2047) - tuning.freq(33, 0));
  double mid20 = 0.5 * (p.band_f0[20] + p.band_f2047[20]), mid33 = 0.5 * (p.band_f0[33] + p.band_f2047[33]);
  check(near(ratio, (mid20 / mid33) * (mid20 / mid33), 1e-9), "tuning: an unlisted band scales by (f / f_listed)^2");
  int band = tuning.band_for(2.875e9);
  check(tuning.freq(band, 0) < 2.875e9 && tuning.freq(band, 2047) > 2.875e9, "tuning: the band chosen holds the frequency");

  // band 34's binary node as a curve: 32 kHz a unit growing by 0.1% a unit, read at seven lines
  std::string node = good;
  size_t from = node.find("\"bin_hz\"", node.find("\"band\": 34"));
  size_t to = node.find(']', from) + 1;
  std::string counts = "\"binary\": {\"lines_in\": 7, \"units\": [0, 16, 32, 48, 63, 64, 80, 96, 112, 127], \"df_hz\": [";
  for (int u : {0, 16, 32, 48, 63, 64, 80, 96, 112, 127})
    counts += std::to_string(32e3 * u * (1 + 0.0005 * u)) + (u == 127 ? "]}" : ", ");
  node.replace(from, to - from, counts);
  Params q = Params::load(write_file("node.json", node));
  Tuning curve(q);
  const FineTable& t = q.fine[1];
  double at7 = t.f0, at0 = t.f0;
  for (int i = 0; i < 7; i++) at7 += t.therm[i];
  double at8 = at7 + t.therm[7];
  check(near(curve.freq(34, 896 + 64) - curve.freq(34, 896 + 63), 32e3 * (1 + 0.0005 * 127), 1),
        "tuning: the binary node's step at 63 to 64 is its slope there, with no jump");
  check(near(curve.freq(34, 1024 + 127) - curve.freq(34, 1024), 32e3 * 127 * (1 + 0.0005 * 127) * (at8 / at7) * (at8 / at7), 1),
        "tuning: the binary span at eight lines scales by (f / f_measured)^2");
  check(near(curve.freq(34, 127) - curve.freq(34, 0), 32e3 * 127 * (1 + 0.0005 * 127) * (at0 / at7) * (at0 / at7), 1),
        "tuning: the binary span at no line scales the other way");
  check(near(curve.freq(34, 1024) - curve.freq(34, 1023), t.therm[7] - 32e3 * 127 * (1 + 0.0005 * 127), 1),
        "tuning: a carry is the line less the binary span");
  std::string few = node;
  size_t units = few.find("[0, 16, 32, 48, 63, 64, 80, 96, 112, 127]");
  few.replace(units, 41, "[0, 127]");
  size_t values = few.find('[', few.find("\"df_hz\"", units));
  few.replace(values, few.find(']', values) - values + 1, "[0, 4000000]");
  refused("few.json", few, "dco.fine[1].binary: three or more counts needed", "a binary node of two counts");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc > 1) root = std::string(argv[1]) + "/";
  spur_tests();
  tone_tests();
  density_tests();
  worst_tests();
  linear_tests();
  divider_tests();
  detector_tests();
  dco_tests();
  noise_tests();
  param_tests();
  std::printf("failures = %d\n", failures);
  return failures ? 1 : 0;
}
