#pragma once
#include <cstdint>
#include <deque>
#include <functional>
#include <vector>

#include "bbpd.h"
#include "core.h"
#include "dco.h"
#include "divider.h"
#include "dtc.h"
#include "noise.h"
#include "params.h"

struct LoopOptions {
  bool noise = true;
  bool quantised = true;    // false: the DCO follows the filter's y with its fraction
  uint64_t seed = 1;
  double start_phase = 0;   // first divider edge delayed by this share of a reference period
  bool place_on_acquire = false;  // on entering acquisition, the first edge placed start_phase late
  double tone = 0;          // reference edges at k T + tone sin(2 pi tone_hz k T), seconds (0: off)
  double tone_hz = 0;
};

// one reference cycle, taken at its edge
struct Cycle {
  long k = 0;
  double phase_error = 0;   // DCO phase at the ideal edge less that of FCW x f_ref, seconds
  double time_error = 0;    // dtc_out less ref at the detector, its noise and offset in, seconds
  bool edge = false;        // a dtc_out edge within a period of the reference edge
  bool bb = false;
  double y = 0, f_ctrl = 0;
  int band = 0, fine = 0, d = 0;
  bool lock = false;
  bool lol_seen = false;
  int state = -1;
};

class Loop {
 public:
  Loop(const Params& params, const Tuning& tuning, LoopOptions options);

  void write(int addr, uint32_t data);
  uint32_t read(int addr, const std::function<void(const Cycle&)>& each = nullptr);
  void set_drift(double rate) { dco_.set_drift(rate); }
  // disturbances that reach the logic only through the detector: the ring df off its code from now
  // on, and every later reference edge moved by share of a period
  void set_dco_offset(double df) { dco_.set_offset(df); }
  void jump_reference(double share) { ref_shift_ += share * period_; }
  void set_tone(double amplitude, double frequency);   // from the next reference edge
  // the register bus's half period, and the delay from the call of an access to its first pclk edge
  // when the bus is stopped; 6.25 ns and 6.25 ns unless set
  void set_bus_clock(double half_period, double delay);
  double bus_done() const { return bus_done_; }   // pclk edge that completed the last transfer
  void run(long cycles, const std::function<void(const Cycle&)>& each = nullptr);
  bool run_until(long cycles, const std::function<bool(const Cycle&)>& done);

  double now() const { return dco_.now(); }
  long cycle() const { return k_; }
  double fcw() const { return fcw_; }
  Core& core() { return core_; }
  long cycles_simulated() const { return k_; }

 private:
  struct Bus {
    int addr;
    uint32_t data;
    bool write;
  };

  void start();
  void place_first_edge(double t_edge);
  void step_reference();
  void step_divider(double t);
  void decide();
  void clock_rise();
  void retune_now();
  void bus_edge();
  double bus_start() const;
  bool bus_idle() const;

  const Params& params_;
  const Tuning& tuning_;
  LoopOptions options_;
  Core core_;
  Dco dco_;
  Divider divider_;
  Dtc dtc_;
  Detector detector_;
  Gauss gauss_;
  FmNoise fm_;

  double period_;
  double fcw_ = 28.75;
  long k_ = 0;                          // reference edges passed
  double ref_shift_ = 0;
  bool started_ = false;
  bool placed_ = false;
  int acquiring_ = 0;
  double f_target_ = 0;
  std::deque<std::pair<double, double>> retunes_;  // time the DCO moves, frequency
  double next_edge_ = 0;                // DCO phase of the divider's next event
  int next_events_ = 0;
  bool div_held_ = false;
  double div_release_ = -1;
  std::deque<double> dtc_edges_;
  bool bb_ = false;
  Cycle last_;
  long reset_cycles_ = 2;

  std::deque<Bus> bus_;
  int bus_phase_ = 0;
  uint32_t bus_read_ = 0;
  long bus_completed_ = 0;
  double pclk_next_ = -1;
  bool pclk_level_ = false;
  double pclk_half_;
  double pclk_delay_;
  double bus_done_ = -1;
};
