#include "setup.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace {
// design targets the gains are set from, with the corner's own fine step
constexpr double SIGMA_T_BUDGET = 3e-12;
constexpr double F_U = 2.03e6;
}

Setup setup_for(const Tuning& tuning, double word, double f_ref) {
  Setup s;
  double f = word * f_ref;
  s.band = tuning.band_for(f);
  s.fine = static_cast<int>(std::lround(tuning.code_for(s.band, f)));
  s.step_mean = tuning.step_mean(s.band);
  s.step_max = tuning.step_max(s.band);
  double kick = 2 * M_PI * SIGMA_T_BUDGET * f * F_U / std::sqrt(2 / M_PI);
  s.beta = static_cast<int>(std::lround(8 * kick / s.step_mean));
  if (s.beta < 1 || s.beta > 127) throw std::runtime_error("a fine step of " + std::to_string(s.step_mean) +
                                                           " Hz needs beta out of range");
  s.ki = 2 * s.beta;

  // band spacing and step as the bring-up code measures them at the word's band
  int below = s.band > 0 ? s.band - 1 : s.band, above = s.band < 63 ? s.band + 1 : s.band;
  double spacing = (tuning.freq(above, 1024) - tuning.freq(below, 1024)) / (above - below);
  s.hop = static_cast<int>(std::lround(spacing / s.step_mean));
  s.per_word = static_cast<int>(std::lround(f_ref / s.step_mean));
  if (s.hop < 1 || s.hop > 2047 || s.per_word < 1 || s.per_word > 8191)
    throw std::runtime_error("band spacing " + std::to_string(spacing) + " Hz and step " +
                             std::to_string(s.step_mean) + " Hz do not fit the TUNE register");
  return s;
}

uint32_t gain_word(const Setup& s) { return s.beta | (s.ki << 8) | (1u << 16); }

uint32_t tune_word(const Setup& s) { return s.per_word | (s.hop << 16); }
