#pragma once
#include <cmath>
#include <cstdio>
#include <string>

inline int failures = 0;

inline void check(bool ok, const std::string& what) {
  std::printf("%s  %s\n", ok ? "PASS" : "FAIL", what.c_str());
  if (!ok) failures++;
}

inline bool near(double x, double want, double tolerance) { return std::fabs(x - want) <= tolerance; }
