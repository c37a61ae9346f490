#pragma once
#include <vector>

#include "params.h"

// frequency of (band, fine) from the fitted tuning
class Tuning {
 public:
  explicit Tuning(const Params& params);
  double freq(int band, int fine) const;
  double freq(int band, double y) const;  // fractional code: straight between codes
  double step_max(int band) const;
  double step_mean(int band) const;
  int band_for(double f) const;           // band with f nearest its fine midrange
  double code_for(int band, double f) const;

 private:
  const Params& params_;
  std::vector<int> listed_;               // band -> index into params.fine of the table it uses
  std::vector<double> scale_;
};

// ring phase in cycles, integrated exactly between code changes: after a change the frequency
// waits settle_delay and then moves to the new value with time constant settle_tau
class Dco {
 public:
  Dco(double settle_delay, double settle_tau) : delay_(settle_delay), tau_(settle_tau) {}
  void start(double t, double phi, double f);
  void retune(double f_new);              // at the present time
  void set_noise(double df) { noise_ = df; }
  void set_phase(double phi) { phi_ = phi; }
  void set_drift(double rate);
  void set_offset(double df) { offset_ = df; }   // from now on
  double noise() const { return noise_; }
  double delay() const { return delay_; }

  double now() const { return t_; }
  double phase() const { return phi_; }
  double freq_at(double t) const;
  double phase_at(double t) const;
  double time_of(double phi) const;       // first time at or after now with that phase
  void advance(double t);

 private:
  double delay_, tau_;
  double t_ = 0, phi_ = 0;
  double f_from_ = 0, f_to_ = 0, t_move_ = 0;
  double noise_ = 0;
  double drift_ = 0, t_drift_ = 0;
  double offset_ = 0;
};
