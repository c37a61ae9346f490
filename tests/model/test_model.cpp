#include <cmath>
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
  check(m.bandwidth() > m.unity() && m.bandwidth() < 2 * m.unity(), "linear: -3 dB bandwidth between f_u and 2 f_u");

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
