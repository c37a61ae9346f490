#pragma once
#include <complex>
#include <vector>

// the tone a sin(2 pi f k / fs + phi) in x, read as a exp(j phi); x must hold a whole number of its
// periods, so that noise and other tones on the record's own bins do not leak in
std::complex<double> tone_in(const std::vector<double>& x, double f, double fs);

// the first frequency at which gain falls through 1/sqrt(2), straight between neighbouring points in
// log f and log gain; NaN when the points do not bracket it or a gain is NaN
double minus_3db(const std::vector<double>& f, const std::vector<double>& gain);
