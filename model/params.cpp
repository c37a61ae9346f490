#include "params.h"

#include <cmath>

#include "json.h"

namespace {

std::vector<double> sized(const Json& j, const char* key, size_t n) {
  std::vector<double> v = j[key].numbers();
  if (v.size() != n)
    throw ParamError(std::string(key) + " has " + std::to_string(v.size()) + " entries, not " + std::to_string(n));
  return v;
}

void positive(const std::vector<double>& v, const char* key) {
  for (double x : v)
    if (!(x > 0)) throw ParamError(std::string(key) + " holds a value that is not positive");
}

void within(double x, double low, double high, const char* key) {
  if (!(x >= low && x <= high)) throw ParamError(std::string(key) + " = " + std::to_string(x) + " is out of range");
}

// least-squares quadratic in the units, less its value at none
std::array<double, 128> binary_curve(const std::vector<double>& units, const std::vector<double>& df) {
  if (units.size() != df.size() || units.size() < 3) throw ParamError("binary: three or more counts needed");
  double a[3][4] = {};
  for (size_t k = 0; k < units.size(); k++) {
    within(units[k], 0, 127, "binary units");
    if (!std::isfinite(df[k])) throw ParamError("binary df_hz holds a value that is not finite");
    double x = units[k] / 127, row[3] = {1, x, x * x};
    for (int i = 0; i < 3; i++) {
      for (int j = 0; j < 3; j++) a[i][j] += row[i] * row[j];
      a[i][3] += row[i] * df[k];
    }
  }
  for (int i = 0; i < 3; i++) {
    if (std::fabs(a[i][i]) < 1e-12) throw ParamError("binary counts leave the curve undetermined");
    for (int r = 0; r < 3; r++) {
      if (r == i) continue;
      double m = a[r][i] / a[i][i];
      for (int c = i; c < 4; c++) a[r][c] -= m * a[i][c];
    }
  }
  std::array<double, 128> curve{};
  for (int u = 0; u < 128; u++) {
    double x = u / 127.0;
    curve[u] = a[1][3] / a[1][1] * x + a[2][3] / a[2][2] * x * x;
  }
  if (!(curve[127] > 0)) throw ParamError("the binary node's frequency does not rise with its units");
  return curve;
}

}  // namespace

Params Params::load(const std::string& path) {
  Params p;
  p.path = path;
  try {
    Json j = Json::load(path);
    p.corner = j["corner"].str();
    p.source = j["source"].str();
    p.f_ref = j["f_ref_hz"].num();
    within(p.f_ref, 1e6, 1e9, "f_ref_hz");

    const Json& dco = j["dco"];
    p.band_f0 = sized(dco, "band_f0_hz", 64);
    p.band_f2047 = sized(dco, "band_f2047_hz", 64);
    positive(p.band_f0, "band_f0_hz");
    for (int b = 0; b < 64; b++)
      if (!(p.band_f2047[b] > p.band_f0[b])) throw ParamError("band " + std::to_string(b) + " falls with its fine code");
    for (const Json& b : dco["band_measured"].items) p.band_measured.push_back(b.integer());
    for (const Json& f : dco["fine"].items) {
      FineTable t;
      t.band = f["band"].integer();
      within(t.band, 0, 63, "fine band");
      t.f0 = f["f0_hz"].num();
      within(t.f0, 1e8, 2e10, "fine f0_hz");
      std::vector<double> therm = sized(f, "therm_hz", 15);
      positive(therm, "therm_hz");
      std::copy(therm.begin(), therm.end(), t.therm.begin());
      if (f.has("binary")) {
        const Json& node = f["binary"];
        t.node = true;
        t.lines_in = node["lines_in"].integer();
        within(t.lines_in, 0, 15, "binary lines_in");
        std::vector<double> units, df;
        for (const Json& u : node["units"].items) units.push_back(u.integer());
        for (const Json& v : node["df_hz"].items) df.push_back(v.num());
        t.curve = binary_curve(units, df);
      } else {
        std::vector<double> bin = sized(f, "bin_hz", 7);
        positive(bin, "bin_hz");
        std::copy(bin.begin(), bin.end(), t.bin.begin());
      }
      p.fine.push_back(t);
    }
    if (p.fine.empty()) throw ParamError("dco.fine lists no band");
    p.settle_delay = dco["settle_delay_s"].num();
    p.settle_tau = dco["settle_tau_s"].num();
    within(p.settle_delay, 0, 5e-9, "settle_delay_s");
    within(p.settle_tau, 0, 5e-9, "settle_tau_s");

    p.div_delay = j["div"]["delay_s"].num();
    p.div_high = j["div"]["high_s"].num();
    within(p.div_delay, 0, 5e-9, "div.delay_s");
    within(p.div_high, 1e-10, 2e-8, "div.high_s");
    if (j["div"].has("release_s")) p.div_release = j["div"]["release_s"].num();
    within(p.div_release, 0, 5e-9, "div.release_s");

    p.dtc_delay = sized(j["dtc"], "delay_s", 256);
    for (double x : p.dtc_delay) within(x, 0, 5e-9, "dtc.delay_s");

    const Json& pd = j["bbpd"];
    p.pd_offset = pd["offset_s"].num();
    p.pd_noise = pd["noise_rms_s"].num();
    p.pd_window = pd["lead_window_s"].num();
    within(p.pd_offset, -1e-10, 1e-10, "bbpd.offset_s");
    within(p.pd_noise, 0, 1e-10, "bbpd.noise_rms_s");
    within(p.pd_window, 1e-9, 1 / p.f_ref, "bbpd.lead_window_s");

    const Json& n = j["noise"];
    p.l1mhz_dbc = n["dco_l1mhz_dbc"].num();
    p.flicker_corner = n["dco_flicker_corner_hz"].num();
    p.ref_jitter = n["ref_jitter_rms_s"].num();
    p.dtc_noise = n["dtc_noise_rms_s"].num();
    within(p.l1mhz_dbc, -200, -40, "dco_l1mhz_dbc");
    within(p.flicker_corner, 0, 1e8, "dco_flicker_corner_hz");
    within(p.ref_jitter, 0, 1e-10, "ref_jitter_rms_s");
    within(p.dtc_noise, 0, 1e-10, "dtc_noise_rms_s");
  } catch (const JsonError& e) {
    throw ParamError(path + ": " + e.what());
  } catch (const ParamError& e) {
    throw ParamError(path + ": " + e.what());
  }
  return p;
}
