#include <algorithm>
#include <chrono>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstring>
#include <functional>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "params.h"
#include "setup.h"
#include "spectrum.h"
#include "tone.h"

namespace {

const double NaN = std::numeric_limits<double>::quiet_NaN();

// cycle counts
constexpr long SETTLE = 6000;
constexpr long CHUNK = 8192;         // G is read after each chunk until it holds within HOLD codes
constexpr uint32_t HOLD = 3;
constexpr long SETTLE_LIMIT = 1 << 19;  // at 28 + 2^-10 the LMS took over 2^18 at ff_cold
constexpr long RECORD = 1 << 17;
constexpr size_t SEGMENT = 1 << 14;
constexpr long SPUR_RECORD = 1 << 16;
constexpr long START_LIMIT = 2000;   // 20 us, cold start and relock
constexpr long LOCK_WAIT = 1 << 15;  // the other runs, before their figures
constexpr int PHASES = 8;
constexpr long LOL_LIMIT = 2000;     // disturbance to lol_seen
constexpr double DRIFT = 20e6 / 1e-3;   // Hz/s
constexpr int COLD_WORDS = 17;      // 28.0 to 30.0 in steps of 0.125
constexpr long DRIFT_LIMIT = 300000;    // 3 ms: 60 MHz, so a rail either way from any code
constexpr long DRIFT_HELD = 2000;       // lock held this long after the hop ends a drift run
constexpr long TONE_SETTLE = 1024;
constexpr long TONE_RECORD = 1 << 19;

const std::vector<double> TONE_RATIOS = {0.5, 0.7, 1.0, 1.4, 2.0};  // of the linear loop's f_u

const std::vector<double> LOOP_WORDS = {28.0, 28.0 + 1.0 / 1024, 28.75, 29.0, 29.75, 30.0};
const std::vector<double> RELOCK_WORDS = {28.0 + 1.0 / 1024, 28.75, 29.0 + 63.0 / 64};
const std::vector<double> SPUR_WORDS = {28.0 + 1.0 / 1024, 28.0 + 1.0 / 64, 28.25, 28.5, 29.75, 29.0 + 63.0 / 64};

// CTRL for a start from reset; the loop-gain calibration and its dither can be left off
uint32_t run_ctrl = RUN | GEAR_X32 | LMS_EN | CAL_EN | DITHER_EN | LOL_EN;

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

// G for a DTC that spans one DCO period at the word, from the table's end-to-end slope; used only
// where the core has no LMS to find it
uint32_t g_from_table(const Params& params, double word) {
  double lsb = (params.dtc_delay[255] - params.dtc_delay[0]) / 255;
  return static_cast<uint32_t>(std::lround(16 / (word * params.f_ref * lsb)));
}

// A loop at its word: on a core with the sequencer, from reset with CTRL = run (search, x32, LMS,
// calibration, dither and loss of lock on) until its lock flag, or null if it never locks; on a core
// without one, started at the word's presets in x8 with the first divided edge on a reference edge.
// g = 0 leaves G at its reset value.
std::unique_ptr<Loop> locked_loop(const Params& params, const Tuning& tuning, double word, LoopOptions options,
                                  uint32_t g = 0) {
  Setup s = setup_for(tuning, word, params.f_ref);
  auto loop = std::make_unique<Loop>(params, tuning, options);
  loop->write(FCW, fcw_word(word));
  loop->write(TUNE, tune_word(s));
  if (!Core::has_sequencer) {
    loop->write(GAIN, gain_word(s));
    loop->write(PRESET, s.band | (s.fine << 16));
    loop->write(LMS, (g ? g : g_from_table(params, word)) << 16);
    loop->write(CTRL, RUN | MANUAL | GEAR_X8);
    return loop;
  }
  if (g != 0) loop->write(LMS, (loop->read(LMS) & 0xF) | (g << 16));
  loop->write(CTRL, run_ctrl);
  if (!loop->run_until(LOCK_WAIT, [](const Cycle& c) { return c.lock; })) {
    std::printf("word %.6f, G from %s, seed %llu: no lock in %ld cycles, sequencer state %d\n", word,
                g ? std::to_string(g).c_str() : "reset", static_cast<unsigned long long>(options.seed), LOCK_WAIT,
                loop->core().state());
    return nullptr;
  }
  return loop;
}

// G as the core leaves reset
uint32_t g_reset(const Params& params, const Tuning& tuning) {
  Loop loop(params, tuning, LoopOptions{});
  loop.run(4);
  return (loop.read(LMS) >> 16) & 0xFFF;
}

// STATUS2 returns the snapshot that the last STATUS read took
uint32_t status2(Loop& loop) {
  loop.read(STATUS);
  return loop.read(STATUS2);
}

// after lock, until the LMS has brought G to rest; the cycles it took, or -1 if it never did
long converge(Loop& loop) {
  long start = loop.cycle();
  loop.run(SETTLE);
  if (!Core::has_lms) return loop.cycle() - start;
  uint32_t before = status2(loop) & 0xFFF;
  while (loop.cycle() - start < SETTLE_LIMIT) {
    loop.run(CHUNK);
    uint32_t g = status2(loop) & 0xFFF;
    if (loop.core().lock() && (g > before ? g - before : before - g) <= HOLD) return loop.cycle() - start;
    before = g;
  }
  return -1;
}

struct Locked {
  double word;
  int band = 0, band_unq = 0, band_setup = 0;
  double sigma_df = 0, sigma_t = 0, jitter = 0, jitter_unq = 0, step_max = 0;
  double beta_eff = 0, ki_eff = 0, step_mean = 0, step_local = 0;
  long lock_losses = 0, settle = 0;
  uint32_t gain = 64;
  uint32_t word_codes = 0;              // STATUS2's codes in 1/32 of a word, the measured step
  double code_mean = 0;                 // the DCO's fine code over the quantised record
  bool locked = true;

  // reference to output phase at the tones, on the quantised loop after its record
  std::vector<double> tone_hz;
  std::vector<std::complex<double>> response;
  double tone = 0, leakage = NaN;
  double tone_gain = 0;                 // the loop-gain calibration's mean gain over the tones
  double k_detector = 0;                // decision against time error at the tones, 1/s
  int beta_reg = 0, ki_reg = 0;
  long tone_losses = 0, tone_retakes = 0;
  bool tone_held = true;
};

struct Record {
  std::vector<double> f_ctrl, y, time_error, phase_error, decision;
  std::vector<long> fine_count = std::vector<long>(2048);
  long missing = 0, lock_losses = 0;
};

Record record(Loop& loop, long cycles) {
  Record r;
  bool locked = loop.core().lock();
  loop.run(cycles, [&](const Cycle& c) {
    if (locked && !c.lock) r.lock_losses++;
    locked = c.lock;
    r.f_ctrl.push_back(c.f_ctrl);
    r.y.push_back(c.y);
    r.phase_error.push_back(c.phase_error);
    r.fine_count.at(c.fine)++;
    r.decision.push_back(c.bb ? -1.0 : 1.0);
    if (c.edge) r.time_error.push_back(c.time_error);
    else r.missing++;
  });
  return r;
}

// least-squares slope of y on x
double slope_of(const std::vector<double>& x, const std::vector<double>& y) {
  double mx = 0, my = 0;
  for (size_t i = 0; i < x.size(); i++) mx += x[i], my += y[i];
  mx /= x.size();
  my /= y.size();
  double sxy = 0, sxx = 0;
  for (size_t i = 0; i < x.size(); i++) sxy += (x[i] - mx) * (y[i] - my), sxx += (x[i] - mx) * (x[i] - mx);
  return sxx > 0 ? sxy / sxx : NaN;
}

double rms_about_zero(const std::vector<double>& x) {
  double sum = 0;
  for (double v : x) sum += v * v;
  return x.empty() ? NaN : std::sqrt(sum / x.size());
}

LinearLoop linear_for(const Params& params, const Locked& l) {
  LinearLoop m;
  m.f_ref = params.f_ref;
  m.sigma_t = l.sigma_t;
  m.beta = l.beta_eff;
  m.ki = l.ki_eff;
  m.a = 0.5;
  m.k_dco = l.step_mean;
  m.f_dco = l.word * params.f_ref;
  m.delay = 1 / params.f_ref + params.settle_delay + params.settle_tau;
  m.time_noise = std::sqrt(params.ref_jitter * params.ref_jitter + params.dtc_noise * params.dtc_noise +
                           params.pd_noise * params.pd_noise);
  m.s_dco = white_fm_density(params.l1mhz_dbc);
  m.f_corner = params.flicker_corner;
  return m;
}

// the clocked loop at the tuning's slope where the code sits: what the tones are compared with
LinearLoop sampled_for(const Params& params, const Locked& l) {
  LinearLoop m = linear_for(params, l);
  m.sampled = true;
  m.k_dco = l.step_local;
  return m;
}

// the same at the calibration's mean gain while the tones ran
LinearLoop toned_for(const Params& params, const Locked& l) {
  LinearLoop m = sampled_for(params, l);
  if (l.tone_gain > 0) {
    m.beta = std::min(255.0, l.beta_reg * l.tone_gain / 64) / 8.0;
    m.ki = std::min(255.0, l.ki_reg * l.tone_gain / 64) / 1024.0;
  }
  if (l.k_detector > 0) m.k_bb = l.k_detector;
  return m;
}

int period_of(double word) {
  long frac = std::lround((word - std::floor(word)) * 65536);
  long period = 65536;
  while (frac % 2 == 0 && period > 1 && frac > 0) frac /= 2, period /= 2;
  return static_cast<int>(period);
}

// The tone is half of sigma_t, small beside the loop's own noise so that the detector stays linear in
// it: at 28.75 (tt, 2^19 cycles a tone) half of sigma_t read 2.34 MHz, a quarter 2.29 and a whole
// sigma_t 2.68. A record of 2^19 cycles leaves the noise 1.2 to 2.1% of the tone at the corners, and
// the word's line prints that share as read on the bins beside them.
void measure_response(const Params& params, Loop& loop, Locked& l) {
  const double f_u = sampled_for(params, l).unity(), bin = params.f_ref / TONE_RECORD;
  const long lines = l.word == std::floor(l.word) ? 0 : TONE_RECORD / period_of(l.word);
  auto clear = [&](long m) { return lines < 1 || m % lines != 0; };   // off the fractional pattern's lines
  l.tone = l.sigma_t / 2;
  double noise = 0, gains = l.gain;
  int sides = 0;
  for (double ratio : TONE_RATIOS) {
    long m = std::lround(ratio * f_u / bin);
    while (!clear(m)) m++;
    loop.set_tone(l.tone, m * bin);

    // A record that a loss of lock broke is taken once more after lock returns; a second one broken
    // leaves the word unmeasured.
    Record r;
    double start = 0;
    bool held = false;
    for (int attempt = 0; attempt < 2 && !held; attempt++) {
      if (attempt > 0) {
        l.tone_retakes++;
        loop.run_until(LOCK_WAIT, [](const Cycle& c) { return c.lock; });
      }
      loop.run(TONE_SETTLE);
      start = 2 * M_PI * ((m * loop.cycle()) % TONE_RECORD) / TONE_RECORD;   // the tone's phase
      bool locked_at_start = loop.core().lock();
      r = record(loop, TONE_RECORD);
      l.tone_losses += r.lock_losses;
      held = locked_at_start && r.missing == 0 && r.lock_losses == 0;
    }
    if (!held) l.tone_held = false;
    gains += (status2(loop) >> 16) & 0xFF;
    if (r.missing == 0)
      l.k_detector += std::abs(tone_in(r.decision, m * bin, params.f_ref) / tone_in(r.time_error, m * bin, params.f_ref)) /
                      TONE_RATIOS.size();

    // the output's edges move against the phase error
    l.tone_hz.push_back(m * bin);
    l.response.push_back(-tone_in(r.phase_error, m * bin, params.f_ref) * std::polar(1.0, -start) / l.tone);
    for (long side : {-3, -2, 2, 3}) {
      if (!clear(m + side)) continue;
      noise += std::norm(tone_in(r.phase_error, (m + side) * bin, params.f_ref));
      sides++;
    }
  }
  loop.set_tone(0, 0);
  l.leakage = std::sqrt(noise / sides) / l.tone;
  l.tone_gain = gains / (TONE_RATIOS.size() + 1);
}

// phase, if given, receives the quantised run's phase record; tones adds the response at the tones
Locked locked_run(const Params& params, const Tuning& tuning, double word, uint64_t seed,
                  std::vector<double>* phase = nullptr, bool tones = false) {
  Locked out;
  out.word = word;
  Setup s = setup_for(tuning, word, params.f_ref);
  out.band_setup = s.band;

  for (bool quantised : {false, true}) {
    LoopOptions o;
    o.seed = seed;
    o.quantised = quantised;
    auto loop = locked_loop(params, tuning, word, o);
    if (!loop) {
      out.locked = false;
      return out;
    }
    out.settle = converge(*loop);
    if (out.settle < 0) out.locked = false;
    Record r = record(*loop, RECORD);
    if (r.missing > 0 || r.lock_losses > 0) out.locked = false;
    out.lock_losses += r.lock_losses;
    double jitter = integrated_rms(r.phase_error, params.f_ref, SEGMENT, 1e4, 5e7);
    if (!quantised) {
      out.sigma_df = rms(r.f_ctrl);
      out.jitter_unq = jitter;
      out.band_unq = loop->core().band();
    } else {
      out.sigma_t = rms_about_zero(r.time_error);
      out.jitter = jitter;
      if (phase) *phase = r.phase_error;
      uint32_t both = status2(*loop), gain = (both >> 16) & 0xFF;
      out.gain = gain;
      out.word_codes = both >> 24;
      uint32_t gains = loop->read(GAIN);
      out.beta_reg = gains & 0xFF;
      out.ki_reg = (gains >> 8) & 0xFF;
      out.beta_eff = std::min(255u, out.beta_reg * gain / 64) / 8.0;
      out.ki_eff = std::min(255u, out.ki_reg * gain / 64) / 1024.0;

      // the steps of the bands the loop locked in
      out.band = loop->core().band();
      out.step_mean = tuning.step_mean(out.band);
      out.step_max = std::max(tuning.step_max(out.band), tuning.step_max(out.band_unq));

      // the DCO's gain where the loop sat, Hz per linear code of the filter: the slope of the code's
      // frequency against y over the record
      out.step_local = slope_of(r.y, r.f_ctrl);
      double codes = 0;
      for (int code = 0; code < 2048; code++) codes += static_cast<double>(code) * r.fine_count[code];
      out.code_mean = codes / RECORD;
      if (tones && out.locked) measure_response(params, *loop, out);
    }
  }
  return out;
}

// output phase noise at 28.75 by source, from the linearised loop at the locked run's sigma_t, gains
// and step, beside the event-driven model's own spectrum of that run
int sources(const Params& params, uint64_t seed) {
  Tuning tuning(params);
  std::vector<double> phase;
  Locked l = locked_run(params, tuning, 28.75, seed, &phase);
  if (!l.locked) throw std::runtime_error("the loop did not hold lock at 28.75");
  LinearLoop m = linear_for(params, l);
  const double w0 = 2 * M_PI * m.f_dco, per_edge = 2 / params.f_ref;
  auto dbc = [&](double s_t) { return 10 * std::log10(w0 * w0 * s_t / 2); };
  std::vector<double> density = psd(phase, params.f_ref, SEGMENT);
  const double bin = params.f_ref / SEGMENT, half_step = std::pow(10.0, 1.0 / 40);
  std::printf("note: word 28.75, band %d, sigma_t %.3f ps, beta %.3f, ki %.5f, mean step %.2f kHz, L(1 MHz) "
              "%.1f dBc/Hz, seed %llu; an estimate from .noise and the ring's ISF\n", l.band, l.sigma_t * 1e12,
              l.beta_eff, l.ki_eff, l.step_mean / 1e3, params.l1mhz_dbc, static_cast<unsigned long long>(seed));
  std::printf("f_hz dco sign reference dtc detector linear model\n");
  for (double f = 1e4; f <= params.f_ref / 2 * 1.001; f *= std::pow(10.0, 1.0 / 20)) {
    std::complex<double> h = m.closed(f);
    double track = std::norm(h), rest = std::norm(1.0 - h);
    double terms[] = {rest * m.dco_time(f), track * m.sign_time(),
                      track * params.ref_jitter * params.ref_jitter * per_edge,
                      track * params.dtc_noise * params.dtc_noise * per_edge,
                      track * params.pd_noise * params.pd_noise * per_edge};
    double sum = 0, model = 0;
    int bins = 0;
    for (double t : terms) sum += t;
    for (size_t i = 1; i < density.size(); i++)
      if (i * bin >= f / half_step && i * bin < f * half_step) model += density[i], bins++;
    std::printf("%.6g", f);
    for (double t : terms) std::printf(" %.2f", dbc(t));
    std::printf(" %.2f %s\n", dbc(sum), bins ? std::to_string(dbc(model / bins)).c_str() : "nan");
  }
  return 0;
}

struct SpurRun {
  double dbc = NaN;
  uint32_t g = 0;
  long settle = -1, lock_losses = 0;
  bool locked = false;
};

SpurRun spur_run(const Params& params, const Tuning& tuning, double word, uint32_t g, uint64_t seed) {
  SpurRun out;
  LoopOptions o;
  o.seed = seed;
  auto loop = locked_loop(params, tuning, word, o, g);
  if (!loop) return out;
  out.locked = true;
  out.settle = converge(*loop);
  Record r = record(*loop, SPUR_RECORD);
  out.g = status2(*loop) & 0xFFF;
  out.lock_losses = r.lock_losses;
  if (out.settle < 0 || r.lock_losses > 0 || r.missing > 0) return out;
  std::vector<double> phase(r.phase_error.size());
  double f_out = word * params.f_ref;
  for (size_t i = 0; i < phase.size(); i++) phase[i] = 2 * M_PI * f_out * r.phase_error[i];
  out.dbc = worst_spur(phase, period_of(word)).dbc;
  return out;
}

// G after lock, from reset with CTRL = run, read every microsecond: the time until it stays within 2% of
// its final value (its mean over the window's last 50 us), and the detector's rms error over the first
// 100 us. G must hold for the window's last 100 us at least, or the time is not measured (nan).
constexpr long CAL_WINDOW = 30000;
constexpr long CAL_TAIL = 5000;
constexpr long CAL_READ = 100;
constexpr long CAL_ERROR = 10000;
constexpr double CAL_BAND = 0.02;

struct CalRun {
  double settle_us = NaN, error_rms = NaN;
  uint32_t g_lock = 0;
  double g_final = NaN;
  long lock_losses = 0;
};

CalRun cal_run(const Params& params, const Tuning& tuning, double word, uint64_t seed) {
  CalRun out;
  LoopOptions o;
  o.seed = seed;
  auto loop = locked_loop(params, tuning, word, o);
  if (!loop) return out;
  const long start = loop->cycle();
  double sum = 0;
  long edges = 0;
  bool locked = true;
  auto each = [&](const Cycle& c) {
    if (c.k - start < CAL_ERROR && c.edge) sum += c.time_error * c.time_error, edges++;
    if (locked && !c.lock) out.lock_losses++;
    locked = c.lock;
  };
  std::vector<std::pair<long, uint32_t>> g;
  auto read_g = [&] {
    loop->read(STATUS, each);
    g.emplace_back(loop->cycle() - start, loop->read(STATUS2, each) & 0xFFF);
  };
  read_g();
  out.g_lock = g.front().second;
  while (loop->cycle() - start < CAL_WINDOW) {
    loop->run(CAL_READ, each);
    read_g();
  }
  double tail = 0;
  long n = 0;
  for (const auto& [k, v] : g)
    if (k >= CAL_WINDOW - CAL_TAIL) tail += v, n++;
  out.g_final = tail / n;
  long settled = 0;
  for (const auto& [k, v] : g)
    if (std::fabs(v - out.g_final) > CAL_BAND * out.g_final) settled = k;
  if (out.lock_losses == 0 && settled <= CAL_WINDOW - 2 * CAL_TAIL) out.settle_us = settled / params.f_ref * 1e6;
  out.error_rms = edges ? std::sqrt(sum / edges) : NaN;
  return out;
}

// from reset with CTRL = run (search on) to the lock flag
struct Start {
  double us = NaN, search_us = NaN, acquire_us = NaN;
  int band = -1, preset = -1, fine = -1;
  double preset_mhz = NaN;   // preset less the word
};

Start start_run(const Params& params, const Tuning& tuning, double word, double start_phase, uint64_t seed) {
  LoopOptions o;
  o.seed = seed;
  o.start_phase = start_phase;
  Loop loop(params, tuning, o);
  Setup s = setup_for(tuning, word, params.f_ref);
  loop.write(FCW, fcw_word(word));
  loop.write(TUNE, tune_word(s));
  loop.write(CTRL, run_ctrl);
  Start out;
  long searching = -1, acquiring = -1;
  int state = -1;
  bool acquired = false;
  bool locked = loop.run_until(START_LIMIT, [&](const Cycle& c) {
    if (c.state == 2 && searching < 0) searching = c.k;
    // the filter is loaded with the preset during the divider reset
    if (c.state == 5 && !acquired) {
      if (out.preset < 0) out.search_us = (c.k - searching) / params.f_ref * 1e6;
      out.band = c.band;
      out.preset = c.fine;
    }
    acquired |= c.state == 6;
    // acquisition: the longest from the gears' start to tracking
    if (c.state == 6 && state != 6) acquiring = c.k;
    if (c.state == 7 && state == 6) {
      double t = (c.k - acquiring) / params.f_ref * 1e6;
      out.acquire_us = std::isnan(out.acquire_us) ? t : std::max(out.acquire_us, t);
    }
    state = c.state;
    return c.lock;
  });
  if (out.preset >= 0) out.preset_mhz = (tuning.freq(out.band, out.preset) - word * params.f_ref) / 1e6;
  out.fine = loop.core().fine();
  if (locked) out.us = loop.now() * 1e6;
  return out;
}

// locked at 28.75, a write of 28.85: lock must fall within 1 us (fall, us); the time from the write
// until lock returns
double relock_write_run(const Params& params, const Tuning& tuning, double start_phase, uint64_t seed,
                        double* fall) {
  LoopOptions o;
  o.seed = seed;
  o.start_phase = start_phase;
  auto loop = locked_loop(params, tuning, 28.75, o);
  if (!loop) return NaN;
  loop->run(500);
  loop->write(FCW, fcw_word(28.85));
  double t_write = loop->now();
  if (!loop->run_until(100, [](const Cycle& c) { return !c.lock; })) return NaN;
  *fall = (loop->now() - t_write) * 1e6;
  bool back = loop->run_until(START_LIMIT, [](const Cycle& c) { return c.lock; });
  return back ? (loop->now() - t_write) * 1e6 : NaN;
}

struct Relock {
  double seen_us = NaN, lock_us = NaN;   // lol_seen's rise after the disturbance, lock after lol_seen
  double step_mhz = 0;
  int band = -1, fine = -1, band_after = -1;
  bool searched = false;
  bool false_alarm = false;               // lol_seen already set before the disturbance
};

// Locked at the word, then a disturbance that only the detector sees: with step, the ring 1.5 band
// steps off its code, in the sign that takes the fine code past its nearer rail; otherwise the
// reference edges half a period later.
Relock relock_run(const Params& params, const Tuning& tuning, double word, bool step, double start_phase,
                  uint64_t seed) {
  Relock out;
  LoopOptions o;
  o.seed = seed;
  o.start_phase = start_phase;
  auto loop = locked_loop(params, tuning, word, o);
  if (!loop) return out;
  loop->run(500);
  out.band = loop->core().band();
  out.fine = loop->core().fine();
  if (loop->core().lol_seen()) {
    out.false_alarm = true;
    return out;
  }
  if (step) {
    double spacing = tuning.freq(out.band + 1, 1024) - tuning.freq(out.band, 1024);
    out.step_mhz = (out.fine >= 1024 ? -1.5 : 1.5) * spacing / 1e6;
    loop->set_dco_offset(out.step_mhz * 1e6);
  } else {
    loop->jump_reference(0.5);
  }
  double t0 = loop->now();
  auto watch = [&](const Cycle& c) { out.searched |= c.state == 2; };
  if (!loop->run_until(LOL_LIMIT, [&](const Cycle& c) { watch(c); return c.lol_seen; })) return out;
  double t_seen = loop->now();
  out.seen_us = (t_seen - t0) * 1e6;
  if (loop->run_until(START_LIMIT, [&](const Cycle& c) { watch(c); return c.lock; }))
    out.lock_us = (loop->now() - t_seen) * 1e6;
  out.band_after = loop->core().band();
  return out;
}

int rate(const Params& params) {
  Tuning tuning(params);
  LoopOptions o;
  auto loop = locked_loop(params, tuning, 28.75, o);
  if (!loop) throw std::runtime_error("the loop never locked at 28.75");
  loop->run(2000);
  const long cycles = 200000;
  auto start = std::chrono::steady_clock::now();
  loop->run(cycles);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  print("rate", cycles / seconds);
  return 0;
}

// per-cycle record of a manual start at one word
int trace(const Params& params, double word, long cycles, uint64_t seed, double phase) {
  Tuning tuning(params);
  LoopOptions o;
  o.seed = seed;
  o.start_phase = phase;
  Setup s = setup_for(tuning, word, params.f_ref);
  auto loop = std::make_unique<Loop>(params, tuning, o);
  loop->write(FCW, fcw_word(word));
  loop->write(TUNE, tune_word(s));
  if (Core::has_sequencer) {
    loop->write(CTRL, run_ctrl);
  } else {
    loop->write(GAIN, gain_word(s));
    loop->write(PRESET, s.band | (s.fine << 16));
    loop->write(LMS, g_from_table(params, word) << 16);
    loop->write(CTRL, RUN | MANUAL | GEAR_X8);
  }
  std::printf("cycle bb band fine y time_error_ps phase_error_ps d lock state\n");
  loop->run(cycles, [](const Cycle& c) {
    std::printf("%ld %d %d %d %.3f %.3f %.3f %d %d %d\n", c.k, c.bb, c.band, c.fine, c.y, c.time_error * 1e12,
                c.phase_error * 1e12, c.d, c.lock, c.state);
  });
  return 0;
}

// A noiseless manual start in x8 at given codes and G, the first divided edge placed step late on a
// reference edge: the model's side of a phase-step comparison. LMS, calibration and loss of lock off.
// gains = 0 takes the set-up's.
int step_response(const Params& params, double word, int band, int fine, uint32_t g, double step, long cycles,
                  uint32_t gains) {
  if (!Core::has_sequencer) throw std::runtime_error("--step needs a core with the sequencer's manual start");
  Tuning tuning(params);
  LoopOptions o;
  o.noise = false;
  o.start_phase = step * params.f_ref;
  o.place_on_acquire = true;
  Setup s = setup_for(tuning, word, params.f_ref);
  Loop loop(params, tuning, o);
  loop.write(CTRL, 0);
  loop.write(FCW, fcw_word(word));
  loop.write(GAIN, gains ? gains : gain_word(s));
  loop.write(TUNE, tune_word(s));
  loop.write(PRESET, band | (fine << 16));
  loop.write(LMS, (loop.read(LMS) & 0xF) | (g << 16));
  loop.write(CTRL, RUN | MANUAL | GEAR_X8);
  int acquiring = 0;
  std::printf("cycle time_error_ps bb fine\n");
  long printed = 0;
  for (long i = 0; printed < cycles && i < cycles + 1000; i++) {
    loop.run(1, [&](const Cycle& c) {
      acquiring = c.state == 6 ? acquiring + 1 : acquiring;
      if (acquiring >= 3 && c.edge) {
        std::printf("%ld %.4f %d %d\n", printed, c.time_error * 1e12, c.bb, c.fine);
        printed++;
      }
    });
  }
  return printed == cycles ? 0 : 1;
}

struct Judged {
  double bandwidth = NaN, linear = NaN, apart = NaN, margin = NaN;
};

// the linear loop's margin is taken only where its bandwidth agrees with the measured one
constexpr double AGREE_MOST = 0.15;

// one locked run's line: its figures, and its bandwidth measured and from the clocked linear loop
Judged judge(const Params& params, const Locked& l, const char* tag) {
  LinearLoop m = toned_for(params, l);
  double bw_linear = m.bandwidth(), pm = m.phase_margin();
  std::vector<double> gains;
  for (const auto& h : l.response) gains.push_back(std::abs(h));
  double bw = l.locked && l.tone_held ? minus_3db(l.tone_hz, gains) : NaN;
  double apart = std::fabs(bw / bw_linear - 1);
  std::string band = std::to_string(l.band);
  if (l.band_unq != l.band) band += " (unquantised " + std::to_string(l.band_unq) + ")";
  if (l.band_setup != l.band || l.band_setup != l.band_unq) band += ", set-up's " + std::to_string(l.band_setup);
  std::printf("%sword %.6f: band %s, sigma_t %.3f ps, sigma_df %.2f kHz, largest step %.2f kHz, jitter %.3f ps "
              "(unquantised %.3f), beta %.3f, ki %.5f, measured step %.2f kHz, DCO gain %.2f kHz, bandwidth %.3f MHz "
              "(linear %.3f), margin %.1f deg, settled in %ld cycles, %ld losses of lock%s\n",
              tag, l.word, band.c_str(), l.sigma_t * 1e12, l.sigma_df / 1e3, l.step_max / 1e3, l.jitter * 1e12,
              l.jitter_unq * 1e12, l.beta_eff, l.ki_eff, params.f_ref / 32 / l.word_codes / 1e3, l.step_local / 1e3,
              bw / 1e6, bw_linear / 1e6, pm, l.settle,
              l.lock_losses, l.locked ? "" : ", not locked throughout");
  if (!l.response.empty()) {
    std::printf("word %.6f: tone %.2f ps, |H|", l.word, l.tone * 1e12);
    for (size_t i = 0; i < l.response.size(); i++)
      std::printf("%s %.3f at %.3f MHz (%.0f deg; linear %.3f, %.0f deg)", i ? "," : "", std::abs(l.response[i]),
                  l.tone_hz[i] / 1e6, std::arg(l.response[i]) * 180 / M_PI, std::abs(m.closed(l.tone_hz[i])),
                  std::arg(m.closed(l.tone_hz[i])) * 180 / M_PI);
    std::printf(", noise %.1f%% of the tone, %ld losses of lock, %ld records taken again; detector gain %.3f of "
                "sqrt(2/pi) / sigma_t, calibration gain %.1f/64, local step %.2f kHz\n", l.leakage * 100,
                l.tone_losses, l.tone_retakes,
                l.k_detector * l.sigma_t / std::sqrt(2 / M_PI), l.tone_gain, l.step_local / 1e3);
    if (l.locked && l.tone_held && std::isnan(bw))
      std::printf("word %.6f: the tones do not bracket -3 dB, so its bandwidth is nan\n", l.word);
  }
  Judged out;
  out.bandwidth = bw;
  out.linear = l.locked ? bw_linear : NaN;
  out.apart = apart;
  out.margin = apart <= AGREE_MOST ? pm : NaN;
  return out;
}

// Words whose locked code sits at either end of a segment of the binary node, near 2.8 and near 3.0 GHz:
// the step is least where the node is full (code 4 of a segment) and largest where it is nearly empty
// (code 123). The band is the search's at 28.0 and at 30.0; a run that locks elsewhere is taken again
// once at the end word of the band it locked in. Words within 0.06 of an integer are passed over: their
// residue wraps at 6 MHz or less, among the tones, and the DTC gain loop's answer to a tone near that
// rate cuts a notch into the measured response (doc/failures.md).
constexpr int END_LOW = 4, END_HIGH = 123, END_NEAR = 12;
constexpr double WRAP_CLEAR = 0.06;

// in the band, or where it has none, the nearest band that has one
double end_word(const Tuning& tuning, double f_ref, int band, int end, bool above) {
  for (int away : {0, 1, -1, 2, -2}) {
    int b = band + away;
    if (b < 0 || b > 63) continue;
    double best = NaN;
    for (int segment = 1; segment < 15; segment++) {
      double word = tuning.freq(b, 128 * segment + end) / f_ref;
      if (word < 28.0 || word > 30.0) continue;
      if (std::fabs(word - std::round(word)) < WRAP_CLEAR) continue;
      if (std::isnan(best) || (above ? word < best : word > best)) best = word;
    }
    if (!std::isnan(best)) return best;
  }
  return NaN;
}

bool at_end(double code, int end) { return std::fabs(std::fmod(code, 128.0) - end) <= END_NEAR; }

std::vector<Locked> end_runs(const Params& params, const Tuning& tuning, uint64_t seed) {
  std::vector<Locked> out;
  if (!Core::has_sequencer) return out;
  for (double edge : {28.0, 30.0}) {
    int band = -1;
    {
      LoopOptions o;
      o.seed = seed;
      auto loop = locked_loop(params, tuning, edge, o);
      if (loop) band = loop->core().band();
    }
    if (band < 0) {
      std::printf("segment end: no lock at %.1f to find its band, so its end words are not run\n", edge);
      Locked none;
      none.word = edge;
      none.locked = false;
      out.push_back(none);
      out.push_back(none);
      continue;
    }
    for (int end : {END_LOW, END_HIGH}) {
      Locked l;
      for (int attempt = 0; attempt < 2; attempt++) {
        double word = end_word(tuning, params.f_ref, band, end, edge < 29.0);
        if (std::isnan(word)) {
          std::printf("segment end: no band within two of %d has code %d of a segment at a word for it\n", band, end);
          l = Locked();
          l.locked = false;
          break;
        }
        l = locked_run(params, tuning, word, seed, nullptr, true);
        if (!l.locked || at_end(l.code_mean, end) || l.band == band) break;
        band = l.band;
      }
      std::printf("segment end: word %.6f, band %d, code %.1f (%.1f in its segment, wanted %d)\n", l.word, l.band,
                  l.code_mean, std::fmod(l.code_mean, 128.0), end);
      out.push_back(l);
    }
  }
  return out;
}

// the segment ends alone: the four runs' bandwidths and margins
int ends(const Params& params, uint64_t seed) {
  Tuning tuning(params);
  std::printf("note: segment ends from %s (corner %s, source %s), seed %llu\n", params.path.c_str(),
              params.corner.c_str(), params.source.c_str(), static_cast<unsigned long long>(seed));
  std::vector<double> bandwidth, margin;
  for (const Locked& l : end_runs(params, tuning, seed)) {
    Judged j = judge(params, l, "segment end: ");
    bandwidth.push_back(j.bandwidth);
    margin.push_back(j.margin);
  }
  double low = NaN, high = NaN, least = NaN;
  bool whole = !bandwidth.empty();
  for (size_t i = 0; i < bandwidth.size(); i++) {
    if (std::isnan(bandwidth[i]) || std::isnan(margin[i])) whole = false;
    low = std::isnan(low) ? bandwidth[i] : std::min(low, bandwidth[i]);
    high = std::isnan(high) ? bandwidth[i] : std::max(high, bandwidth[i]);
    least = std::isnan(least) ? margin[i] : std::min(least, margin[i]);
  }
  print("bandwidth_low_mhz", whole ? low / 1e6 : NaN);
  print("bandwidth_high_mhz", whole ? high / 1e6 : NaN);
  print("phase_margin_deg", whole ? least : NaN);
  return 0;
}

int figures(const Params& params, uint64_t seed, bool locked_only) {
  Tuning tuning(params);
  std::printf("note: model figures from %s (corner %s, source %s), seed %llu, L(1 MHz) %.1f dBc/Hz, loop-gain "
              "calibration %s\n", params.path.c_str(), params.corner.c_str(), params.source.c_str(),
              static_cast<unsigned long long>(seed), params.l1mhz_dbc, run_ctrl & CAL_EN ? "on" : "off");

  // locked runs: unquantised for sigma_df, quantised for sigma_t, the jitter and the response to a
  // reference tone
  std::vector<Locked> runs;
  for (double word : LOOP_WORDS) runs.push_back(locked_run(params, tuning, word, seed, nullptr, true));
  std::vector<double> fine_ratio, quant_ratio, jitter, bandwidth, bandwidth_linear, agreement, margin;
  for (const Locked& l : runs) {
    Judged j = judge(params, l, "");
    fine_ratio.push_back(l.locked ? l.step_max / l.sigma_df : NaN);
    quant_ratio.push_back(l.locked ? l.jitter / l.jitter_unq : NaN);
    jitter.push_back(l.locked ? l.jitter : NaN);
    bandwidth.push_back(j.bandwidth);
    bandwidth_linear.push_back(j.linear);
    agreement.push_back(j.apart);
    margin.push_back(-j.margin);
  }

  const Locked& nominal = runs[2];
  LinearLoop pole = linear_for(params, nominal), plain = pole;
  plain.a = 0;
  double growth_pole = pole.sigma_df(8 * params.f_ref) / pole.sigma_df(params.f_ref / 2);
  double growth_pi = plain.sigma_df(8 * params.f_ref) / plain.sigma_df(params.f_ref / 2);

  LinearLoop sign_only = plain;
  sign_only.time_noise = sign_only.s_dco = 0;
  double growth_sign = sign_only.sigma_df(8 * params.f_ref) / sign_only.sigma_df(params.f_ref / 2);

  print("fine_step_ratio", worst(fine_ratio));
  print("quant_ratio", farthest(quant_ratio, 1.0));
  print("sdf_growth_pi", growth_pi);
  print("sdf_growth_pole", growth_pole);
  print("sdf_growth_pi_sign_only", growth_sign);
  print("sdf_dco_over_sign", plain.dco_over_sign());
  std::printf("note: sdf_dco_over_sign is the plain PI filter's sigma_df^2 from the DCO over that from the "
              "detector's sign noise, both integrated from %.0f kHz to f_ref/2 (%.0f MHz), the lower limit of "
              "every sigma_df here\n", LinearLoop::f_low / 1e3, params.f_ref / 2e6);
  print("sigma_t_ps", nominal.sigma_t * 1e12);
  print("sigma_df_khz", nominal.sigma_df / 1e3);
  print("sigma_df_linear_khz", pole.sigma_df(params.f_ref / 2) / 1e3);
  print("fine_step_max_khz", nominal.step_max / 1e3);
  print("bandwidth_mhz", farthest(bandwidth, 3e6) / 1e6);
  print("bandwidth_linear_mhz", farthest(bandwidth_linear, 3e6) / 1e6);
  double apart_most = worst(agreement), margin_least = worst(margin);
  print("bandwidth_agreement", apart_most);
  print("phase_margin_deg", std::isnan(margin_least) ? NaN : -margin_least);
  print("jitter_ps", worst(jitter) * 1e12);
  long losses = 0;
  for (const Locked& l : runs) losses += l.lock_losses;
  print("lock_losses_locked_runs", losses);
  if (!(apart_most <= AGREE_MOST))
    std::printf("note: phase_margin_deg is nan because the measured and linear bandwidths do not agree within "
                "%.0f%% at every word (or one was not measured), so the linear loop's margin is not taken\n",
                AGREE_MOST * 100);
  std::printf("note: jitter_ps is an estimate: DCO phase noise from its .noise figure and ISF (L(1 MHz) "
              "%.1f dBc/Hz, flicker corner %.0f kHz), reference, DTC and detector time noise, through the "
              "model's loop; 10 kHz to 50 MHz, phase sampled at the reference edges\n",
              params.l1mhz_dbc, params.flicker_corner / 1e3);
  if (locked_only) return 0;

  // cold start at words across the range, eight divider phases each; relock after a write over eight
  // phases, and after a disturbance over eight phases, three words and both kinds
  if (Core::has_sequencer) {
    std::vector<double> starts, searches, acquisitions, presets, words, relocks, from_disturbance, writes, falls;
    for (int w = 0; w < COLD_WORDS; w++) {
      double word = 28.0 + 2.0 * w / (COLD_WORDS - 1);
      for (int i = 0; i < PHASES; i++) {
        uint64_t run_seed = seed + 31 * w + i;
        Start s = start_run(params, tuning, word, double(i) / PHASES, run_seed);
        starts.push_back(s.us);
        searches.push_back(s.search_us);
        acquisitions.push_back(s.acquire_us);
        presets.push_back(std::fabs(s.preset_mhz));
        words.push_back(word);
        std::printf("cold start %.6f, phase %d/%d, seed %llu: %.3f us, search %.2f us, band %d, preset %d (%+.2f MHz "
                    "from the word), acquisition %.2f us, fine %d at lock\n", word, i, PHASES,
                    static_cast<unsigned long long>(run_seed), s.us, s.search_us, s.band, s.preset, s.preset_mhz,
                    s.acquire_us, s.fine);
      }
    }
    for (int i = 0; i < PHASES; i++) {
      double fall = NaN;
      writes.push_back(relock_write_run(params, tuning, double(i) / PHASES, seed + i, &fall));
      falls.push_back(fall);
      std::printf("relock after a write, phase %d/%d: lock fell %.3f us and returned %.3f us after the write\n", i,
                  PHASES, fall, writes.back());
    }
    for (bool step : {true, false}) {
      for (size_t w = 0; w < RELOCK_WORDS.size(); w++) {
        for (int i = 0; i < PHASES; i++) {
          uint64_t run_seed = seed + 31 * w + i;
          Relock r = relock_run(params, tuning, RELOCK_WORDS[w], step, double(i) / PHASES, run_seed);
          relocks.push_back(r.lock_us);
          from_disturbance.push_back(r.seen_us + r.lock_us);
          char what[64];
          if (step) std::snprintf(what, sizeof what, "a DCO step of %+.1f MHz", r.step_mhz);
          else std::snprintf(what, sizeof what, "a half-period reference jump");
          std::printf("relock after %s at %.6f, phase %d/%d, seed %llu: band %d fine %d, lol_seen %.3f us after "
                      "it, lock %.3f us after lol_seen (%.3f us after the disturbance), band %d%s%s\n",
                      what, RELOCK_WORDS[w], i, PHASES, static_cast<unsigned long long>(run_seed), r.band,
                      r.fine, r.seen_us, r.lock_us, r.seen_us + r.lock_us, r.band_after,
                      r.searched ? ", through a search" : "",
                      r.false_alarm ? ", lol_seen already set before the disturbance" : "");
        }
      }
    }
    // a start without lock sorts last
    std::vector<double> sorted = starts;
    for (double& t : sorted) t = std::isnan(t) ? INFINITY : t;
    size_t slowest = std::max_element(sorted.begin(), sorted.end()) - sorted.begin();
    double worst_word = words[slowest];
    std::sort(sorted.begin(), sorted.end());
    long misses = std::count_if(starts.begin(), starts.end(), [](double t) { return std::isnan(t); });
    print("coldstart_us", worst(starts));
    print("coldstart_median_us", sorted[sorted.size() / 2]);
    print("coldstart_worst_word", worst_word);
    print("coldstart_search_us", worst(searches));
    print("coldstart_preset_mhz", worst(presets));
    print("coldstart_acquire_us", worst(acquisitions));
    print("coldstart_runs", starts.size());
    print("coldstart_misses", misses);
    print("relock_us", worst(relocks));
    print("relock_from_disturbance_us", worst(from_disturbance));
    print("relock_write_us", worst(writes));
    print("unlock_us", worst(falls));
  } else {
    std::printf("note: coldstart_us and relock_us need the sequencer's lock flag, which this sprig_core lacks\n");
    print("coldstart_us", NaN);
    print("relock_us", NaN);
    print("relock_from_disturbance_us", NaN);
    print("relock_write_us", NaN);
  }

  // locked at 28.0, the ring drifting 20 MHz/ms either way until it has hopped a band at a rail and held
  // lock again for DRIFT_HELD cycles; every fall of lock must come with a hop
  if (Core::has_sequencer) {
    std::vector<double> losses, unlocked, hops, bare, saturated;
    for (double sign : {1.0, -1.0}) {
      LoopOptions o;
      o.seed = seed;
      auto loop = locked_loop(params, tuning, 28.0, o);
      if (!loop) {
        for (auto* v : {&losses, &unlocked, &hops, &bare, &saturated}) v->push_back(NaN);
        continue;
      }
      loop->run(2000);
      loop->set_drift(sign * DRIFT);
      long k_start = loop->cycle();
      std::vector<long> fall_at, hop_at;
      long off = 0, longest = 0, held = 0;
      bool was = true, searched = false;
      int band = loop->core().band(), fine = loop->core().fine(), band0 = band;
      int nearest_rail = fine;   // fine code nearest the rail before the first hop
      bool done = loop->run_until(DRIFT_LIMIT, [&](const Cycle& c) {
        if (was && !c.lock) fall_at.push_back(c.k);
        if (c.band != band) hop_at.push_back(c.k);
        if (hop_at.empty()) nearest_rail = sign > 0 ? std::min(nearest_rail, c.fine) : std::max(nearest_rail, c.fine);
        off = c.lock ? 0 : off + 1;
        longest = std::max(longest, off);
        held = c.lock && !hop_at.empty() ? held + 1 : 0;
        searched |= c.state == 2;
        was = c.lock;
        band = c.band;
        return held >= DRIFT_HELD;
      });
      long without_hop = 0;
      for (long k : fall_at)
        without_hop += std::none_of(hop_at.begin(), hop_at.end(), [&](long h) { return std::labs(h - k) <= 4; });
      uint32_t status = loop->read(STATUS);
      double t_hop = hop_at.empty() ? NaN : (hop_at.front() - k_start) / params.f_ref * 1e3;
      std::printf("drift %+.0f MHz/ms at 28.0: fine %d to %d, band %d to %d after %.3f ms, %s, %ld band "
                  "changes, %ld losses of lock (%ld without a hop), longest unlocked %.2f us, d_sat %u%s\n",
                  sign * DRIFT * 1e-9, fine, nearest_rail, band0, loop->core().band(), t_hop,
                  done ? "lock held after the hop" : "no hop with lock after it within the run",
                  static_cast<long>(hop_at.size()), static_cast<long>(fall_at.size()), without_hop,
                  longest / params.f_ref * 1e6, (status >> 25) & 1, searched ? ", searched" : "");
      losses.push_back(fall_at.size());
      unlocked.push_back(longest / params.f_ref * 1e6);
      hops.push_back(done ? hop_at.size() : NaN);
      bare.push_back(without_hop);
      saturated.push_back((status >> 25) & 1);
    }
    print("drift_lock_losses", worst(losses));
    print("drift_lock_losses_without_hop", worst(bare));
    print("drift_unlocked_us", worst(unlocked));
    print("drift_band_changes", least(hops));
    print("drift_d_sat", worst(saturated));
  }

  // spurs from G's reset value and from +-30%
  std::vector<double> spurs;
  const uint32_t g0 = g_reset(params, tuning);
  for (double word : SPUR_WORDS) {
    for (double share : {1.0, 1.3, 0.7}) {
      uint32_t g = static_cast<uint32_t>(std::lround(g0 * share));
      SpurRun run = spur_run(params, tuning, word, share == 1.0 && Core::has_lms ? 0 : g, seed);
      if (!run.locked)
        std::printf("spur word %.6f, G from %u: never locked in %ld cycles\n", word, g, LOCK_WAIT);
      else
        std::printf("spur word %.6f, G from %u: %.2f dBc, G %u, settled in %ld cycles, %ld losses of lock\n", word,
                    g, run.dbc, run.g, run.settle, run.lock_losses);
      spurs.push_back(run.dbc);
    }
  }
  if (Core::has_lms) {
    print("spur_dbc", worst(spurs));
  } else {
    std::printf("note: this sprig_core has no LMS on G, so no spur after convergence is measured\n");
    print("spur_fixed_g_dbc", worst(spurs));
    print("spur_dbc", NaN);
  }

  // G from its reset at each spur word: time to within 2% after lock, and the error meanwhile
  if (Core::has_lms && Core::has_sequencer) {
    std::vector<double> settles;
    double error_rms = NaN;
    for (double word : SPUR_WORDS) {
      CalRun run = cal_run(params, tuning, word, seed);
      std::printf("cal word %.6f: G %u at lock, %.1f final, within 2%% from %.2f us after lock, %ld losses of "
                  "lock, detector error %.2f ps rms over the first 100 us\n", word, run.g_lock, run.g_final,
                  run.settle_us, run.lock_losses, run.error_rms * 1e12);
      settles.push_back(run.settle_us);
      if (word == SPUR_WORDS.front()) error_rms = run.error_rms;
    }
    print("cal_settle_us", worst(settles));
    print("cal_error_rms_ps", error_rms * 1e12);
  } else {
    std::printf("note: cal_settle_us needs the sequencer's lock flag and the LMS, which this sprig_core lacks\n");
    print("cal_settle_us", NaN);
    print("cal_error_rms_ps", NaN);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::string path;
  bool want_rate = false, want_sources = false;
  long trace_cycles = 0, step_cycles = 0;
  bool locked_only = false, want_ends = false;
  double l1mhz = NaN;
  double step_word = 0, step_ps = 0;
  int step_band = 0, step_fine = 0;
  uint32_t step_g = 0, step_gains = 0;
  double phase = 0;
  double trace_word = 28.75;
  uint64_t seed = 1;
  for (int i = 1; i < argc; i++) {
    if (!std::strcmp(argv[i], "--rate")) want_rate = true;
    else if (!std::strcmp(argv[i], "--sources")) want_sources = true;
    else if (!std::strcmp(argv[i], "--seed") && i + 1 < argc) seed = std::stoull(argv[++i]);
    else if (!std::strcmp(argv[i], "--phase") && i + 1 < argc) phase = std::stod(argv[++i]);
    else if (!std::strcmp(argv[i], "--l1mhz") && i + 1 < argc) l1mhz = std::stod(argv[++i]);
    else if (!std::strcmp(argv[i], "--no-cal")) run_ctrl &= ~(CAL_EN | DITHER_EN);
    else if (!std::strcmp(argv[i], "--locked-only")) locked_only = true;
    else if (!std::strcmp(argv[i], "--ends")) want_ends = true;
    else if (!std::strcmp(argv[i], "--step") && i + 6 < argc) {
      step_word = std::stod(argv[++i]);
      step_band = std::stoi(argv[++i]);
      step_fine = std::stoi(argv[++i]);
      step_g = std::stoul(argv[++i]);
      step_ps = std::stod(argv[++i]);
      step_cycles = std::stol(argv[++i]);
    }
    else if (!std::strcmp(argv[i], "--gains") && i + 3 < argc) {
      long beta = std::stol(argv[++i]), ki = std::stol(argv[++i]), a = std::stol(argv[++i]);
      if (beta < 1 || beta > 255 || ki < 0 || ki > 255 || a < 0 || a > 3) {
        std::fprintf(stderr, "sprigmodel: --gains takes beta 1 to 255, ki 0 to 255 and a_sh 0 to 3\n");
        return 2;
      }
      step_gains = static_cast<uint32_t>(beta | (ki << 8) | (a << 16));
    }
    else if (!std::strcmp(argv[i], "--trace") && i + 2 < argc) {
      trace_word = std::stod(argv[++i]);
      trace_cycles = std::stol(argv[++i]);
    }
    else if (argv[i][0] == '-') {
      std::fprintf(stderr, "sprigmodel: unknown option %s\n", argv[i]);
      return 2;
    } else path = argv[i];
  }
  if (path.empty()) {
    std::fprintf(stderr, "usage: sprigmodel [--rate | --sources | --ends | --trace WORD CYCLES [--phase SHARE] |\n"
                         "                   --step WORD BAND FINE G STEP_PS CYCLES [--gains BETA KI A_SH]]\n"
                         "                  [--locked-only] [--l1mhz DBC] [--no-cal] PARAMS.json [--seed N]\n");
    return 2;
  }
  try {
    Params params = Params::load(path);
    if (trace_cycles > 0) return trace(params, trace_word, trace_cycles, seed, phase);
    if (step_cycles > 0)
      return step_response(params, step_word, step_band, step_fine, step_g, step_ps * 1e-12, step_cycles,
                           step_gains);
    if (!std::isnan(l1mhz)) params.l1mhz_dbc = l1mhz;
    if (want_sources) return sources(params, seed);
    if (want_ends) return ends(params, seed);
    return want_rate ? rate(params) : figures(params, seed, locked_only);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "sprigmodel: %s\n", e.what());
    return 1;
  }
}
