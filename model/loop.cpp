#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {
constexpr double DECIDE = 1e-9;        // bb valid this long after the reference edge
constexpr double PCLK_HALF = 6.25e-9;  // 80 MHz register bus
}

Loop::Loop(const Params& params, const Tuning& tuning, LoopOptions options)
    : params_(params), tuning_(tuning), options_(options),
      dco_(params.settle_delay, params.settle_tau), gauss_(options.seed * 7919 + 17),
      fm_(options.noise ? white_fm_density(params.l1mhz_dbc) : 0.0, params.flicker_corner,
          1 / params.f_ref, options.seed * 104729 + 3),
      period_(1 / params.f_ref), pclk_half_(PCLK_HALF), pclk_delay_(PCLK_HALF) {
  set_tone(options.tone, options.tone_hz);
  dtc_.delay = params.dtc_delay;
  detector_.offset = params.pd_offset;
  detector_.window = params.pd_window;
  core_.reset(true);
  core_.clk(false);
  if (Core::has_bus) pclk_next_ = PCLK_HALF;
}

// The ring starts at the codes on the core's lines, and the first divider edge out of reset is placed
// start_phase of a period after the first reference edge, the divider and DTC delays taken off.
void Loop::start() {
  core_.clk(true);
  core_.clk(false);
  f_target_ = tuning_.freq(core_.band(), core_.fine());
  dco_.start(0, 0, f_target_);
  place_first_edge(period_ * (1 + options_.start_phase));
  started_ = true;
}

// Restart the cells from reset now, with the ring's phase set so that the first dtc_out edge comes at
// t_edge, through the code changes already on their way. A bench's set-up, as an initial condition.
void Loop::place_first_edge(double t_edge) {
  const int first = 9;  // DCO edges from the cells' reset state to M of cell 4
  double t_first = t_edge - params_.div_delay - dtc_.delay.at(core_.d());
  Dco ahead = dco_;
  ahead.set_phase(0);
  for (const auto& [t, f] : retunes_) {
    if (t >= t_first) break;
    ahead.advance(t);
    ahead.retune(f);
  }
  dco_.set_phase(first - ahead.phase_at(t_first));
  divider_.reset();
  divider_.latch(core_.p());
  next_edge_ = 0;
  next_events_ = 0;
  step_divider(now());
}

void Loop::set_tone(double amplitude, double frequency) {
  if (!std::isfinite(amplitude) || (amplitude != 0 && !(frequency > 0 && frequency < params_.f_ref / 2)))
    throw std::invalid_argument("a reference tone needs a finite amplitude and 0 < f < f_ref / 2");
  options_.tone = amplitude;
  options_.tone_hz = frequency;
}

void Loop::write(int addr, uint32_t data) {
  if (addr == FCW) fcw_ = (data & 0x1FFFFF) / 65536.0;
  if (!Core::has_bus) {
    core_.direct_write(addr, data);
    return;
  }
  bus_.push_back({addr, data, true});
  if (pclk_next_ < 0) pclk_next_ = bus_start();
}

double Loop::bus_start() const { return now() + pclk_delay_; }

void Loop::set_bus_clock(double half_period, double delay) {
  if (!(half_period > 0) || !(delay >= 0)) throw std::invalid_argument("bus clock needs a positive half period");
  pclk_half_ = half_period;
  pclk_delay_ = delay;
}

// The bus clock runs through reset, so that the register block takes its reset values, and then
// while an access is pending. No access starts before the core leaves reset.
bool Loop::bus_idle() const {
  return bus_.empty() && bus_phase_ == 0 && now() > (reset_cycles_ + 1) * period_;
}

uint32_t Loop::read(int addr, const std::function<void(const Cycle&)>& each) {
  if (!Core::has_bus) return core_.direct_read(addr);
  bus_.push_back({addr, 0, false});
  if (pclk_next_ < 0) pclk_next_ = bus_start();
  long mine = bus_completed_ + static_cast<long>(bus_.size());
  for (int i = 0; i < 1000 && bus_completed_ < mine; i++) {
    step_reference();
    if (each) each(last_);
  }
  if (bus_completed_ < mine) throw std::runtime_error("register read of " + std::to_string(addr) + " never completed");
  return bus_read_;
}

void Loop::run(long cycles, const std::function<void(const Cycle&)>& each) {
  for (long i = 0; i < cycles; i++) {
    step_reference();
    if (each) each(last_);
  }
}

bool Loop::run_until(long cycles, const std::function<bool(const Cycle&)>& done) {
  for (long i = 0; i < cycles; i++) {
    step_reference();
    if (done(last_)) return true;
  }
  return false;
}

// the DCO's next divider event: step the cells ahead of time to the edge where something is seen
void Loop::step_divider(double t) {
  if (next_events_ & Divider::out_rise) {
    divider_.latch(core_.p());
    double out = t + params_.div_delay;
    double noise = options_.noise ? gauss_(params_.dtc_noise) : 0.0;
    dtc_edges_.push_back(dtc_.out(out, core_.d(), noise));
  }
  if (next_events_ & (Divider::ck8_rise | Divider::ck8_fall)) core_.set_ck8(next_events_ & Divider::ck8_rise);

  const int wanted = Core::has_sequencer ? Divider::out_rise | Divider::ck8_rise | Divider::ck8_fall
                                         : Divider::out_rise;
  int events = 0;
  do {
    next_edge_ += 1;
    events = divider_.step();
  } while (!(events & wanted));
  next_events_ = events;
}

void Loop::retune_now() {
  double f = options_.quantised ? tuning_.freq(core_.band(), core_.fine()) : tuning_.freq(core_.band(), core_.code());
  if (f != f_target_) {
    f_target_ = f;
    retunes_.push_back({now() + dco_.delay(), f});
  }
}

void Loop::bus_edge() {
  pclk_level_ = !pclk_level_;
  if (!pclk_level_) {
    core_.pclk(false);
  } else {
    bool ready = core_.bus_ready();
    uint32_t rdata = core_.bus_rdata();
    core_.pclk(true);
    if (!bus_.empty() && k_ > reset_cycles_) {
      const Bus& b = bus_.front();
      if (bus_phase_ == 0) {
        core_.bus_drive(true, false, b.write, b.addr, b.data);
        bus_phase_ = 1;
      } else if (bus_phase_ == 1) {
        core_.bus_drive(true, true, b.write, b.addr, b.data);
        bus_phase_ = 2;
      } else if (ready) {
        if (!b.write) bus_read_ = rdata;
        bus_completed_++;
        bus_done_ = now();
        bus_.pop_front();
        core_.bus_drive(false, false, false, 0, 0);
        bus_phase_ = 0;
      }
    }
  }
  pclk_next_ = bus_idle() && !pclk_level_ ? -1 : now() + pclk_half_;
}

void Loop::step_reference() {
  // events up to a fixed time, the divider's in their order
  auto advance_to = [&](double t) {
    while (true) {
      double t_next = t;
      int kind = 0;
      if (!retunes_.empty() && retunes_.front().first < t_next) t_next = retunes_.front().first, kind = 1;
      if (pclk_next_ >= 0 && pclk_next_ < t_next) t_next = pclk_next_, kind = 2;
      if (!div_held_ && next_edge_ <= dco_.phase_at(t_next)) {
        double te = dco_.time_of(next_edge_);
        dco_.advance(te);
        step_divider(te);
        continue;
      }
      dco_.advance(t_next);
      if (kind == 1) {
        dco_.retune(retunes_.front().second);
        retunes_.pop_front();
      } else if (kind == 2) {
        bus_edge();
      } else {
        return;
      }
    }
  };

  if (!started_) start();

  // reference edge: clk falls, the DCO's noise for this period, the output phase
  long k = k_;
  double jitter = options_.noise ? gauss_(params_.ref_jitter) : 0.0;
  double tone = options_.tone != 0 ? options_.tone * std::sin(2 * M_PI * options_.tone_hz * k * period_) : 0.0;
  double t_ref = k * period_ + ref_shift_ + tone + jitter;
  advance_to(t_ref);
  core_.clk(false);
  if (options_.noise) dco_.set_noise(fm_.next());
  Cycle c;
  c.k = k;
  c.phase_error = (dco_.phase() - dco_.freq_at(t_ref) * (tone + jitter)) / (fcw_ * params_.f_ref) -
                  (k * period_ + ref_shift_);

  // detector
  advance_to(t_ref + DECIDE);
  double noise = options_.noise ? gauss_(params_.pd_noise) : 0.0;
  bool lead = false;
  double nearest = 1e30;
  while (!dtc_edges_.empty() && dtc_edges_.front() < t_ref - period_) dtc_edges_.pop_front();
  while (!dtc_edges_.empty() && dtc_edges_.front() <= t_ref + DECIDE) {
    double lead_by = t_ref - dtc_edges_.front() + noise;
    if (detector_.lead(lead_by)) lead = true;
    if (std::fabs(detector_.time_error(lead_by)) < std::fabs(nearest)) nearest = detector_.time_error(lead_by);
    dtc_edges_.pop_front();
  }
  if (!dtc_edges_.empty()) {
    double later = detector_.time_error(t_ref - dtc_edges_.front() + noise);
    if (std::fabs(later) < std::fabs(nearest)) nearest = later;
  }
  c.edge = std::fabs(nearest) < period_;
  c.time_error = c.edge ? nearest : 0.0;
  bb_ = lead;
  c.bb = lead;

  // logic edge, 5 ns after the reference edge
  advance_to(t_ref + period_ / 2);
  if (k == reset_cycles_) core_.reset(false);
  core_.set_bb(bb_);
  core_.clk(true);
  retune_now();
  bool held = core_.div_rst();
  if (held && !div_held_) {
    div_held_ = true;
    divider_.reset();
    core_.set_ck8(false);
  } else if (!held && div_held_) {
    div_held_ = false;
    divider_.latch(core_.p());
    next_edge_ = std::floor(dco_.phase_at(now() + params_.div_release));
    next_events_ = 0;
    step_divider(now());
  }
  // placed on the second cycle of acquisition, once a manual start's band has reached the lines
  acquiring_ = core_.state() == 6 ? acquiring_ + 1 : 0;
  if (options_.place_on_acquire && !placed_ && acquiring_ == 2) {
    placed_ = true;
    place_first_edge((k + 1 + options_.start_phase) * period_);
  }
  c.y = core_.y();
  c.fine = core_.fine();
  c.band = core_.band();
  c.d = core_.d();
  c.lock = core_.lock();
  c.lol_seen = core_.lol_seen();
  c.state = core_.state();
  c.f_ctrl = f_target_;
  last_ = c;
  k_ = k + 1;
}
