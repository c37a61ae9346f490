#pragma once
#include <cmath>
#include <cstdio>
#include <string>

inline int failures = 0;

inline void check(bool ok, const std::string& what) {
  std::printf("%s  %s\n", ok ? "PASS" : "FAIL", what.c_str());
  if (!ok) failures++;
}

// a case that fails and stays in, listed in doc/model.md: printed, counted, not a failure
inline int misses = 0;

inline void listed(bool ok, const std::string& what) {
  std::printf("%s  %s\n", ok ? "PASS" : "MISS", what.c_str());
  if (!ok) misses++;
}

inline bool near(double x, double want, double tolerance) { return std::fabs(x - want) <= tolerance; }
