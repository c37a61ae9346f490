#pragma once
#include <array>
#include <stdexcept>
#include <string>
#include <vector>

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct FineTable {
  int band = 0;
  double f0 = 0;
  std::array<double, 15> therm{};
  std::array<double, 7> bin{};             // old files: each bit's own weight
  bool node = false;                       // binary node measured against units in
  int lines_in = 0;
  std::array<double, 128> curve{};         // binary node at lines_in lines, 0 at no unit
};

struct Params {
  std::string corner, source, path;
  double f_ref = 0;

  std::vector<double> band_f0, band_f2047;
  std::vector<int> band_measured;
  std::vector<FineTable> fine;
  double settle_delay = 0, settle_tau = 0;

  double div_delay = 0, div_high = 0, div_release = 0;
  std::vector<double> dtc_delay;

  double pd_offset = 0, pd_noise = 0, pd_window = 0;

  double l1mhz_dbc = 0, flicker_corner = 0, ref_jitter = 0, dtc_noise = 0;

  static Params load(const std::string& path);
};
