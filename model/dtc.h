#pragma once
#include <vector>

struct Dtc {
  std::vector<double> delay;  // code to delay, fixed part included

  double out(double in, int code, double noise) const { return in + delay.at(code) + noise; }
};
