#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <initializer_list>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

namespace {

using nlohmann::json;

// a value with its place in the file, so that every message names the key
struct Field {
  const json& value;
  std::string name;

  [[noreturn]] void fail(const std::string& what) const {
    throw ParamError((name.empty() ? "the file" : name) + " " + what);
  }

  std::string shown() const {
    if (value.is_object()) return "an object";
    if (value.is_array()) return "an array";
    std::string text = value.dump();
    return text.size() > 40 ? text.substr(0, 37) + "..." : text;
  }

  bool has(const char* key) const { return value.is_object() && value.contains(key); }

  Field operator[](const char* key) const {
    if (!value.is_object()) fail("is " + shown() + ", not an object");
    std::string at = name.empty() ? key : name + "." + key;
    auto it = value.find(key);
    if (it == value.end()) throw ParamError(at + " is missing");
    return {*it, at};
  }

  // a misspelt optional key would otherwise read as absent
  void only(std::initializer_list<const char*> keys) const {
    if (!value.is_object()) fail("is " + shown() + ", not an object");
    for (auto it = value.begin(); it != value.end(); ++it)
      if (std::none_of(keys.begin(), keys.end(), [&](const char* k) { return it.key() == k; }))
        throw ParamError((name.empty() ? "" : name + ".") + it.key() + " is not a known key");
  }

  double number() const {
    if (!value.is_number()) fail("is " + shown() + ", not a number");
    double x = value.get<double>();
    if (!std::isfinite(x)) fail("is not a finite number");
    return x;
  }

  int integer() const {
    double x = number();
    if (x != std::floor(x) || std::fabs(x) > 1e9) fail("= " + shown() + " is not an integer");
    return static_cast<int>(x);
  }

  std::string text() const {
    if (!value.is_string()) fail("is " + shown() + ", not a string");
    return value.get<std::string>();
  }

  std::vector<Field> items() const {
    if (!value.is_array()) fail("is " + shown() + ", not an array");
    std::vector<Field> out;
    for (size_t k = 0; k < value.size(); k++) out.push_back({value[k], name + "[" + std::to_string(k) + "]"});
    return out;
  }

  std::vector<double> numbers(size_t n = 0) const {
    std::vector<double> out;
    for (const Field& f : items()) out.push_back(f.number());
    if (n && out.size() != n) fail("has " + std::to_string(out.size()) + " entries, not " + std::to_string(n));
    return out;
  }
};

double within(double x, double low, double high, const std::string& name) {
  if (!(x >= low && x <= high)) {
    char text[80];
    std::snprintf(text, sizeof text, " = %g is outside %g to %g", x, low, high);
    throw ParamError(name + text);
  }
  return x;
}

double within(const Field& f, double low, double high) { return within(f.number(), low, high, f.name); }

void positive(const std::vector<double>& v, const std::string& name) {
  for (double x : v)
    if (!(x > 0)) throw ParamError(name + " holds a value that is not positive");
}

// nlohmann keeps the last of a repeated key without a word, so a file that repeats one is refused here
json parse(const std::string& text) {
  struct Level {
    bool array;
    std::set<std::string> keys;
    std::string key;
    size_t count = 0;
  };
  std::vector<Level> open;
  auto where = [&] {
    std::string at;
    for (size_t k = 0; k + 1 < open.size(); k++)
      at += open[k].array ? "[" + std::to_string(open[k].count) + "]" : (at.empty() ? "" : ".") + open[k].key;
    return at;
  };
  auto step = [&](int, json::parse_event_t event, json& parsed) {
    switch (event) {
      case json::parse_event_t::object_start: open.push_back({false, {}, {}}); break;
      case json::parse_event_t::array_start: open.push_back({true, {}, {}}); break;
      case json::parse_event_t::key:
        open.back().key = parsed.get<std::string>();
        if (!open.back().keys.insert(open.back().key).second) {
          std::string at = where();
          throw ParamError((at.empty() ? "" : at + ".") + open.back().key + " is given twice");
        }
        break;
      case json::parse_event_t::object_end:
      case json::parse_event_t::array_end:
        open.pop_back();
        if (!open.empty() && open.back().array) open.back().count++;
        break;
      case json::parse_event_t::value:
        if (!open.empty() && open.back().array) open.back().count++;
        break;
    }
    return true;
  };
  return json::parse(text, step);
}

// least-squares quadratic in the units, less its value at none
std::array<double, 128> binary_curve(const std::vector<double>& units, const std::vector<double>& df, const std::string& name) {
  if (units.size() != df.size() || units.size() < 3) throw ParamError(name + ": three or more counts needed");
  double a[3][4] = {};
  for (size_t k = 0; k < units.size(); k++) {
    within(units[k], 0, 127, name + ".units[" + std::to_string(k) + "]");
    double x = units[k] / 127, row[3] = {1, x, x * x};
    for (int i = 0; i < 3; i++) {
      for (int j = 0; j < 3; j++) a[i][j] += row[i] * row[j];
      a[i][3] += row[i] * df[k];
    }
  }
  for (int i = 0; i < 3; i++) {
    if (std::fabs(a[i][i]) < 1e-12) throw ParamError(name + ": the counts leave the curve undetermined");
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
  if (!(curve[127] > 0)) throw ParamError(name + ": the node's frequency does not rise with its units");
  return curve;
}

}  // namespace

Params Params::load(const std::string& path) {
  Params p;
  p.path = path;
  std::ifstream in(path);
  if (!in) throw ParamError(path + ": cannot be opened (" + std::strerror(errno) + ")");
  std::stringstream text;
  text << in.rdbuf();
  try {
    json file = parse(text.str());
    Field j{file, ""};
    j.only({"corner", "source", "f_ref_hz", "dco", "div", "dtc", "bbpd", "noise", "notes"});
    p.corner = j["corner"].text();
    p.source = j["source"].text();
    p.f_ref = within(j["f_ref_hz"], 1e6, 1e9);

    Field dco = j["dco"];
    dco.only({"band_f0_hz", "band_f2047_hz", "band_measured", "fine", "settle_delay_s", "settle_tau_s"});
    p.band_f0 = dco["band_f0_hz"].numbers(64);
    p.band_f2047 = dco["band_f2047_hz"].numbers(64);
    positive(p.band_f0, dco["band_f0_hz"].name);
    for (int b = 0; b < 64; b++)
      if (!(p.band_f2047[b] > p.band_f0[b])) throw ParamError("band " + std::to_string(b) + " falls with its fine code");
    for (const Field& b : dco["band_measured"].items()) p.band_measured.push_back(b.integer());
    for (const Field& f : dco["fine"].items()) {
      f.only({"band", "f0_hz", "therm_hz", "bin_hz", "binary"});
      FineTable t;
      t.band = static_cast<int>(within(f["band"].integer(), 0, 63, f["band"].name));
      t.f0 = within(f["f0_hz"], 1e8, 2e10);
      std::vector<double> therm = f["therm_hz"].numbers(15);
      positive(therm, f["therm_hz"].name);
      std::copy(therm.begin(), therm.end(), t.therm.begin());
      if (f.has("binary")) {
        Field node = f["binary"];
        node.only({"lines_in", "units", "df_hz"});
        t.node = true;
        t.lines_in = static_cast<int>(within(node["lines_in"].integer(), 0, 15, node["lines_in"].name));
        std::vector<double> units, df = node["df_hz"].numbers();
        for (const Field& u : node["units"].items()) units.push_back(u.integer());
        t.curve = binary_curve(units, df, node.name);
      } else {
        std::vector<double> bin = f["bin_hz"].numbers(7);
        positive(bin, f["bin_hz"].name);
        std::copy(bin.begin(), bin.end(), t.bin.begin());
      }
      p.fine.push_back(t);
    }
    if (p.fine.empty()) throw ParamError("dco.fine lists no band");
    p.settle_delay = within(dco["settle_delay_s"], 0, 5e-9);
    p.settle_tau = within(dco["settle_tau_s"], 0, 5e-9);

    Field div = j["div"];
    div.only({"delay_s", "high_s", "release_s"});
    p.div_delay = within(div["delay_s"], 0, 5e-9);
    p.div_high = within(div["high_s"], 1e-10, 2e-8);
    if (div.has("release_s")) p.div_release = within(div["release_s"], 0, 5e-9);

    Field dtc = j["dtc"];
    dtc.only({"delay_s"});
    p.dtc_delay = dtc["delay_s"].numbers(256);
    for (size_t d = 0; d < p.dtc_delay.size(); d++)
      within(p.dtc_delay[d], 0, 5e-9, "dtc.delay_s[" + std::to_string(d) + "]");

    Field pd = j["bbpd"];
    pd.only({"offset_s", "noise_rms_s", "lead_window_s"});
    p.pd_offset = within(pd["offset_s"], -1e-10, 1e-10);
    p.pd_noise = within(pd["noise_rms_s"], 0, 1e-10);
    p.pd_window = within(pd["lead_window_s"], 1e-9, 1 / p.f_ref);

    Field n = j["noise"];
    n.only({"dco_l1mhz_dbc", "dco_flicker_corner_hz", "ref_jitter_rms_s", "dtc_noise_rms_s"});
    p.l1mhz_dbc = within(n["dco_l1mhz_dbc"], -200, -40);
    p.flicker_corner = within(n["dco_flicker_corner_hz"], 0, 1e8);
    p.ref_jitter = within(n["ref_jitter_rms_s"], 0, 1e-10);
    p.dtc_noise = within(n["dtc_noise_rms_s"], 0, 1e-10);
  } catch (const json::exception& e) {
    // nlohmann's text leads with its own error code, which means nothing to a reader of the file
    std::string what = e.what();
    size_t code = what.find("] ");
    throw ParamError(path + ": " + (code == std::string::npos ? what : what.substr(code + 2)));
  } catch (const ParamError& e) {
    throw ParamError(path + ": " + e.what());
  }
  return p;
}
