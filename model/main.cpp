#include <algorithm>
#include <chrono>
#include <cmath>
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
constexpr double DRIFT = 20e6 / 1e-3;   // Hz/s
constexpr long DRIFT_CYCLES = 100000;   // 1 ms
constexpr int WORDS_ACROSS = 8;

const std::vector<double> LOOP_WORDS = {28.0, 28.0 + 1.0 / 1024, 28.75, 29.0, 29.75, 30.0};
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
  loop->write(GAIN, gain_word(s));
  if (!Core::has_sequencer) {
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
  int band;
  double sigma_df = 0, sigma_t = 0, jitter = 0, jitter_unq = 0, step_max = 0;
  double beta_eff = 0, ki_eff = 0, step_mean = 0;
  long lock_losses = 0, settle = 0;
  uint32_t gain = 64;
  bool locked = true;
};

struct Record {
  std::vector<double> f_ctrl, time_error, phase_error;
  long missing = 0, lock_losses = 0;
};

Record record(Loop& loop, long cycles) {
  Record r;
  bool locked = loop.core().lock();
  loop.run(cycles, [&](const Cycle& c) {
    if (locked && !c.lock) r.lock_losses++;
    locked = c.lock;
    r.f_ctrl.push_back(c.f_ctrl);
    r.phase_error.push_back(c.phase_error);
    if (c.edge) r.time_error.push_back(c.time_error);
    else r.missing++;
  });
  return r;
}

double rms_about_zero(const std::vector<double>& x) {
  double sum = 0;
  for (double v : x) sum += v * v;
  return x.empty() ? NaN : std::sqrt(sum / x.size());
}

// phase, if given, receives the quantised run's phase record
Locked locked_run(const Params& params, const Tuning& tuning, double word, uint64_t seed,
                  std::vector<double>* phase = nullptr) {
  Locked out;
  out.word = word;
  Setup s = setup_for(tuning, word, params.f_ref);
  out.band = s.band;
  out.step_max = s.step_max;
  out.step_mean = s.step_mean;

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
    } else {
      out.sigma_t = rms_about_zero(r.time_error);
      out.jitter = jitter;
      if (phase) *phase = r.phase_error;
      uint32_t gain = (status2(*loop) >> 16) & 0xFF;
      out.gain = gain;
      out.beta_eff = std::min(255u, s.beta * gain / 64) / 8.0;
      out.ki_eff = std::min(255u, s.ki * gain / 64) / 1024.0;
    }
  }
  return out;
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

int period_of(double word) {
  long frac = std::lround((word - std::floor(word)) * 65536);
  long period = 65536;
  while (frac % 2 == 0 && period > 1 && frac > 0) frac /= 2, period /= 2;
  return static_cast<int>(period);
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
double start_run(const Params& params, const Tuning& tuning, double word, double start_phase, uint64_t seed) {
  LoopOptions o;
  o.seed = seed;
  o.start_phase = start_phase;
  Loop loop(params, tuning, o);
  Setup s = setup_for(tuning, word, params.f_ref);
  loop.write(FCW, fcw_word(word));
  loop.write(GAIN, gain_word(s));
  loop.write(CTRL, run_ctrl);
  bool locked = loop.run_until(START_LIMIT, [](const Cycle& c) { return c.lock; });
  return locked ? loop.now() * 1e6 : NaN;
}

// locked at 28.75, a write of 28.85: lock must fall within 1 us (fall, us); the time from the write
// until lock returns
double relock_run(const Params& params, const Tuning& tuning, double start_phase, uint64_t seed, double* fall) {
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
  loop->write(GAIN, gain_word(s));
  if (Core::has_sequencer) {
    loop->write(CTRL, run_ctrl);
  } else {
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
int step_response(const Params& params, double word, int band, int fine, uint32_t g, double step, long cycles) {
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
  loop.write(GAIN, gain_word(s));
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

int figures(const Params& params, uint64_t seed, bool locked_only) {
  Tuning tuning(params);
  std::printf("note: model figures from %s (corner %s, source %s), seed %llu, L(1 MHz) %.1f dBc/Hz, loop-gain "
              "calibration %s\n", params.path.c_str(), params.corner.c_str(), params.source.c_str(),
              static_cast<unsigned long long>(seed), params.l1mhz_dbc, run_ctrl & CAL_EN ? "on" : "off");

  // locked runs: unquantised for sigma_df, quantised for sigma_t and the jitter
  std::vector<Locked> runs;
  for (double word : LOOP_WORDS) runs.push_back(locked_run(params, tuning, word, seed));
  std::vector<double> fine_ratio, quant_ratio, jitter, bandwidth, margin;
  for (const Locked& l : runs) {
    LinearLoop m = linear_for(params, l);
    double bw = m.bandwidth(), pm = m.phase_margin();
    std::printf("word %.6f: band %d, sigma_t %.3f ps, sigma_df %.2f kHz, largest step %.2f kHz, jitter %.3f ps "
                "(unquantised %.3f), beta %.3f, ki %.5f, bandwidth %.3f MHz, margin %.1f deg, settled in %ld "
                "cycles, %ld losses of lock%s\n",
                l.word, l.band, l.sigma_t * 1e12, l.sigma_df / 1e3, l.step_max / 1e3, l.jitter * 1e12,
                l.jitter_unq * 1e12, l.beta_eff, l.ki_eff, bw / 1e6, pm, l.settle, l.lock_losses,
                l.locked ? "" : ", not locked throughout");
    fine_ratio.push_back(l.locked ? l.step_max / l.sigma_df : NaN);
    quant_ratio.push_back(l.locked ? l.jitter / l.jitter_unq : NaN);
    jitter.push_back(l.locked ? l.jitter : NaN);
    bandwidth.push_back(l.locked ? bw : NaN);
    margin.push_back(l.locked ? -pm : NaN);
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
  print("sigma_t_ps", nominal.sigma_t * 1e12);
  print("sigma_df_khz", nominal.sigma_df / 1e3);
  print("sigma_df_linear_khz", pole.sigma_df(params.f_ref / 2) / 1e3);
  print("fine_step_max_khz", nominal.step_max / 1e3);
  print("bandwidth_mhz", farthest(bandwidth, 3e6) / 1e6);
  double margin_least = worst(margin);
  print("phase_margin_deg", std::isnan(margin_least) ? NaN : -margin_least);
  print("jitter_ps", worst(jitter) * 1e12);
  long losses = 0;
  for (const Locked& l : runs) losses += l.lock_losses;
  print("lock_losses_locked_runs", losses);
  std::printf("note: jitter_ps is an estimate: DCO phase noise from its .noise figure and ISF (L(1 MHz) "
              "%.1f dBc/Hz, flicker corner %.0f kHz), reference, DTC and detector time noise, through the "
              "model's loop; 10 kHz to 50 MHz, phase sampled at the reference edges\n",
              params.l1mhz_dbc, params.flicker_corner / 1e3);
  if (locked_only) return 0;

  // cold start over eight divider phases at each of eight words across one band step; relock over
  // eight phases
  if (Core::has_sequencer) {
    std::vector<double> starts, relocks, falls;
    Setup s = setup_for(tuning, 28.75, params.f_ref);
    double band_step = tuning.freq(s.band + 1, 0) - tuning.freq(s.band, 0);
    for (int w = 0; w < WORDS_ACROSS; w++) {
      double word = 28.75 + (w - WORDS_ACROSS / 2) * band_step / WORDS_ACROSS / params.f_ref;
      for (int i = 0; i < PHASES; i++) {
        starts.push_back(start_run(params, tuning, word, double(i) / PHASES, seed + 31 * w + i));
        std::printf("cold start %.9f, phase %d/%d, seed %llu: %.3f us\n", word, i, PHASES,
                    static_cast<unsigned long long>(seed + 31 * w + i), starts.back());
      }
    }
    for (int i = 0; i < PHASES; i++) {
      double fall = NaN;
      relocks.push_back(relock_run(params, tuning, double(i) / PHASES, seed + i, &fall));
      falls.push_back(fall);
      std::printf("relock, phase %d/%d: lock fell %.3f us and returned %.3f us after the write\n", i, PHASES,
                  fall, relocks.back());
    }
    std::vector<double> sorted = starts;
    std::sort(sorted.begin(), sorted.end());
    long misses = std::count_if(starts.begin(), starts.end(), [](double t) { return std::isnan(t); });
    print("coldstart_us", worst(starts));
    print("coldstart_median_us", sorted[sorted.size() / 2]);
    print("coldstart_runs", starts.size());
    print("coldstart_misses", misses);
    print("relock_us", worst(relocks));
    print("unlock_us", worst(falls));
  } else {
    std::printf("note: coldstart_us and relock_us need the sequencer's lock flag, which this sprig_core lacks\n");
    print("coldstart_us", NaN);
    print("relock_us", NaN);
  }

  // locked at 28.0, the ring drifting 20 MHz in 1 ms either way: lock held, band hops allowed, no DTC
  // saturation (the LMS is frozen at an integer word)
  if (Core::has_sequencer) {
    std::vector<double> losses, unlocked, hops, saturated;
    for (double sign : {1.0, -1.0}) {
      LoopOptions o;
      o.seed = seed;
      auto loop = locked_loop(params, tuning, 28.0, o);
      if (!loop) {
        for (auto* v : {&losses, &unlocked, &hops, &saturated}) v->push_back(NaN);
        continue;
      }
      loop->run(2000);
      loop->set_drift(sign * DRIFT);
      long falls = 0, off = 0, band_changes = 0;
      bool was = true;
      int band = loop->core().band(), fine = loop->core().fine();
      loop->run(DRIFT_CYCLES, [&](const Cycle& c) {
        falls += was && !c.lock;
        off += !c.lock;
        band_changes += c.band != band;
        was = c.lock;
        band = c.band;
      });
      uint32_t status = loop->read(STATUS);
      std::printf("drift %+.0f MHz/ms at 28.0: fine %d to %d, %ld losses of lock, %.2f us unlocked, %ld band "
                  "changes, d_sat %u\n", sign * DRIFT * 1e-9, fine, loop->core().fine(), falls,
                  off / params.f_ref * 1e6, band_changes, (status >> 25) & 1);
      losses.push_back(falls);
      unlocked.push_back(off / params.f_ref * 1e6);
      hops.push_back(band_changes);
      saturated.push_back((status >> 25) & 1);
    }
    print("drift_lock_losses", worst(losses));
    print("drift_unlocked_us", worst(unlocked));
    print("drift_band_changes", worst(hops));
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
  bool locked_only = false;
  double l1mhz = NaN;
  double step_word = 0, step_ps = 0;
  int step_band = 0, step_fine = 0;
  uint32_t step_g = 0;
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
    else if (!std::strcmp(argv[i], "--step") && i + 6 < argc) {
      step_word = std::stod(argv[++i]);
      step_band = std::stoi(argv[++i]);
      step_fine = std::stoi(argv[++i]);
      step_g = std::stoul(argv[++i]);
      step_ps = std::stod(argv[++i]);
      step_cycles = std::stol(argv[++i]);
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
    std::fprintf(stderr, "usage: sprigmodel [--rate | --sources | --trace WORD CYCLES [--phase SHARE] | --step WORD BAND FINE G STEP_PS CYCLES]\n"
                         "                  [--locked-only] [--l1mhz DBC] [--no-cal] PARAMS.json [--seed N]\n");
    return 2;
  }
  try {
    Params params = Params::load(path);
    if (trace_cycles > 0) return trace(params, trace_word, trace_cycles, seed, phase);
    if (step_cycles > 0)
      return step_response(params, step_word, step_band, step_fine, step_g, step_ps * 1e-12, step_cycles);
    if (!std::isnan(l1mhz)) params.l1mhz_dbc = l1mhz;
    if (want_sources) return sources(params, seed);
    return want_rate ? rate(params) : figures(params, seed, locked_only);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "sprigmodel: %s\n", e.what());
    return 1;
  }
}
