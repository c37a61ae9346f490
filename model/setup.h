#pragma once
#include <cstdint>

#include "dco.h"

// codes and gains for a word, as the model's runs and the logic bench set them
struct Setup {
  int band = 0, fine = 0;
  int beta = 0, ki = 0;
  double step_mean = 0, step_max = 0;
  int hop = 0, per_word = 0;      // fine codes a band apart and a word apart
};

Setup setup_for(const Tuning& tuning, double word, double f_ref);
uint32_t gain_word(const Setup& s);
uint32_t tune_word(const Setup& s);
