#include <cmath>
#include <complex>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "check.h"
#include "loop.h"
#include "setup.h"
#include "tone.h"

namespace {

// time from the call of a read to the pclk edge that completed it, ns
double read_time(Loop& loop, int addr, uint32_t* data = nullptr) {
  loop.run(2);
  double t = loop.now();
  uint32_t value = loop.read(addr);
  if (data) *data = value;
  return (loop.bus_done() - t) * 1e9;
}

// A loop locked at 28.75 without noise, from reset with the sequencer's own start
std::unique_ptr<Loop> locked(const Params& params, const Tuning& tuning) {
  LoopOptions options;
  options.noise = false;
  Setup s = setup_for(tuning, 28.75, params.f_ref);
  auto loop = std::make_unique<Loop>(params, tuning, options);
  loop->write(FCW, fcw_word(28.75));
  loop->write(GAIN, gain_word(s));
  loop->write(TUNE, tune_word(s));
  loop->write(CTRL, RUN | GEAR_X32 | LMS_EN | LOL_EN);
  if (!loop->run_until(4000, [](const Cycle& c) { return c.lock; })) return nullptr;
  loop->run(300);
  return loop;
}

void disturbance_tests(const Params& params, const Tuning& tuning) {
  auto loop = locked(params, tuning);
  check(loop != nullptr, "disturbance: a noiseless loop locks at 28.75 within 4000 cycles");
  if (!loop) return;

  // a quarter-period jump: the reference 2.5 ns later, so dtc_out leads by 2.5 ns more
  Cycle before, after;
  loop->run(1, [&](const Cycle& c) { before = c; });
  loop->jump_reference(0.25);
  loop->run(1, [&](const Cycle& c) { after = c; });
  check(near(after.time_error - before.time_error, -2.5e-9, 0.2e-9),
        "disturbance: a quarter-period reference jump moves the detector's time error by -2.5 ns (" +
            std::to_string((after.time_error - before.time_error) * 1e9) + " ns)");

  // a further quarter: half a period in all, which the detector sees and the loop relocks from
  bool seen_before = after.lol_seen;
  loop->jump_reference(0.25);
  long seen = -1, back = -1, start = loop->cycle();
  loop->run_until(3000, [&](const Cycle& c) {
    if (seen < 0 && c.lol_seen) seen = c.k - start;
    if (seen >= 0 && c.lock) back = c.k - start;
    return back >= 0;
  });
  check(!seen_before && seen > 0 && seen <= 400 && back > seen && back - seen <= 1000,
        "disturbance: after a half-period jump lol_seen rises within 400 cycles and lock returns within 1000 more "
        "(" + std::to_string(seen) + " and " + std::to_string(back - seen) + ")");
}

// the bus clock's rate and phase
// a start from reset at the word with noise, seed 1, as sprigmodel --trace makes it
std::unique_ptr<Loop> start(const Params& params, const Tuning& tuning, double word) {
  LoopOptions options;
  Setup s = setup_for(tuning, word, params.f_ref);
  auto loop = std::make_unique<Loop>(params, tuning, options);
  loop->write(FCW, fcw_word(word));
  loop->write(GAIN, gain_word(s));
  loop->write(TUNE, tune_word(s));
  if (Core::has_sequencer) {
    loop->write(CTRL, RUN | GEAR_X32 | LMS_EN | CAL_EN | DITHER_EN | LOL_EN);
  } else {
    double lsb = (params.dtc_delay[255] - params.dtc_delay[0]) / 255;
    loop->write(PRESET, s.band | (s.fine << 16));
    loop->write(LMS, static_cast<uint32_t>(std::lround(16 / (word * params.f_ref * lsb))) << 16);
    loop->write(CTRL, RUN | MANUAL | GEAR_X8);
  }
  return loop;
}

// A locked loop holds its detector time error small: a swapped sign runs away, and a DTC code a
// cycle late leaves a 90 ps sawtooth. Over cycles 3000 to 4000 the time error read 2.33 ps rms at
// 28.0 and 2.33 ps at 28.25, and the bounds are 1.5 times those.
void locked_tests(const Params& params, const Tuning& tuning) {
  for (auto [word, bound] : {std::pair{28.0, 3.5}, std::pair{28.25, 3.5}}) {
    auto loop = start(params, tuning, word);
    loop->run(3000);
    double sum = 0;
    long edges = 0;
    loop->run(1000, [&](const Cycle& c) {
      sum += c.time_error * c.time_error;
      edges += c.edge;
    });
    double error = std::sqrt(sum / 1000) * 1e12;
    check(edges == 1000 && error < bound, "locked loop at " + std::to_string(word) + ": rms time error over cycles "
          "3000 to 4000 " + std::to_string(error) + " ps, under " + std::to_string(bound) + " ps, an edge each cycle");
  }
}

// A reference tone far inside the band (24.4 kHz, 20 ps) comes out at the DCO whole and in phase,
// so that a tone of the wrong sign or twice the size reads 1 or more away.
void tone_tests(const Params& params, const Tuning& tuning) {
  const long record = 1 << 15;
  const double amplitude = 20e-12, f = 8 * params.f_ref / record;
  auto loop = start(params, tuning, 28.0);
  loop->run(4000);
  loop->set_tone(amplitude, f);
  loop->run(1024);
  double phase = 2 * M_PI * ((8 * loop->cycle()) % record) / record;
  std::vector<double> error;
  loop->run(record, [&](const Cycle& c) { error.push_back(c.phase_error); });
  loop.reset();
  std::complex<double> h = -tone_in(error, f, params.f_ref) * std::polar(1.0, -phase) / amplitude;
  check(std::abs(h - 1.0) < 0.05, "reference tone: 20 ps at 24.4 kHz reaches the output as " + std::to_string(std::abs(h)) +
        " at " + std::to_string(std::arg(h) * 180 / M_PI) + " deg, within 0.05 of 1");

  LoopOptions options;
  options.noise = false;
  Loop quiet(params, tuning, options);
  bool refused = true;
  for (auto [a, hz] : {std::pair{1e-12, 0.0}, std::pair{1e-12, params.f_ref / 2}, std::pair{std::nan(""), 1e6}}) {
    try {
      quiet.set_tone(a, hz);
      refused = false;
    } catch (const std::exception&) {
    }
  }
  check(refused, "reference tone: a tone at 0 Hz, at f_ref / 2 or of nan seconds is refused");
}

void bus_tests(const Params& params, const Tuning& tuning) {
  LoopOptions options;
  options.noise = false;
  Loop loop(params, tuning, options);
  loop.run(10);

  // setup, access, ready: four half periods after the first edge, which comes the delay after the call
  uint32_t ctrl = 0;
  double t = read_time(loop, CTRL, &ctrl);
  check(near(t, 31.25, 1e-3) && ctrl == 0x01, "bus clock: a CTRL read at the default 80 MHz completes 31.25 ns after the call (" +
        std::to_string(t) + " ns, read " + std::to_string(ctrl) + ")");
  loop.set_bus_clock(3.65e-9, 1.0e-9);
  t = read_time(loop, CTRL);
  check(near(t, 15.6, 1e-3), "bus clock: 137 MHz with its first edge 1 ns after the call completes at 15.6 ns (" +
        std::to_string(t) + ")");
  loop.set_bus_clock(10e-9, 7e-9);
  t = read_time(loop, CTRL);
  check(near(t, 47.0, 1e-3), "bus clock: 50 MHz with its first edge 7 ns after the call completes at 47 ns (" +
        std::to_string(t) + ")");
  loop.set_bus_clock(7e-9, 10e-9);
  t = read_time(loop, CTRL);
  check(near(t, 38.0, 1e-3), "bus clock: half period and delay swapped complete at 38 ns (" + std::to_string(t) + ")");

  // a STATUS read waits for the handshake through clk, more than the four half periods
  double delays[] = {0.0, 2.5e-9, 5e-9, 7.5e-9};
  bool slower = true;
  std::string spread;
  for (double delay : delays) {
    loop.set_bus_clock(6.25e-9, delay);
    double status = read_time(loop, STATUS);
    slower &= status > delay * 1e9 + 25.0 + 1e-3 && status < delay * 1e9 + 25.0 + 8 * 12.5;
    spread += " " + std::to_string(status);
  }
  check(slower, "bus clock: STATUS reads wait through the handshake, at most 8 pclk cycles more (" + spread + " ns)");

  loop.set_bus_clock(3.65e-9, 0.3e-9);
  loop.write(FCW, fcw_word(29.5));
  uint32_t word = 0;
  read_time(loop, FCW, &word);
  check(word == fcw_word(29.5), "bus clock: a write at 137 MHz reads back (" + std::to_string(word) + ")");

  bool refused = false;
  try {
    loop.set_bus_clock(0, 1e-9);
  } catch (const std::exception&) {
    refused = true;
  }
  check(refused, "bus clock: a half period of 0 is refused");
}

uint32_t g_now(Loop& loop) {
  loop.read(STATUS);
  return loop.read(STATUS2) & 0xFFF;
}

// From reset at 28 + 2^-10 with the tt parameter file, noise off, the calibration off and G written
// share x 3036 (16 T_dco / lsb of that file's table): G at lock and 1300 cycles later, past the first
// carry in lock and the 192 lifted edges behind it, where the probe gear learns. Lock must hold.
void first_stretch(const Params& params, const Tuning& tuning, double share, uint32_t* at_lock, uint32_t* after,
                   long* losses) {
  LoopOptions options;
  options.noise = false;
  Loop loop(params, tuning, options);
  const double word = 28.0 + 1.0 / 1024;
  Setup s = setup_for(tuning, word, params.f_ref);
  loop.write(FCW, fcw_word(word));
  loop.write(GAIN, gain_word(s));
  loop.write(TUNE, tune_word(s));
  loop.write(LMS, (loop.read(LMS) & 0xF) | (static_cast<uint32_t>(std::lround(share * 3036)) << 16));
  loop.write(CTRL, RUN | GEAR_X32 | LMS_EN);
  loop.run_until(1 << 14, [](const Cycle& c) { return c.lock; });
  *at_lock = g_now(loop);
  bool locked = true;
  *losses = 0;
  loop.run(1300, [&](const Cycle& c) {
    if (locked && !c.lock) (*losses)++;
    locked = c.lock;
  });
  *after = g_now(loop);
}

// From reset at the word with the tt parameter file, noise off, the calibration off and G written share x
// the G the word needs (3036 x (28 + 2^-10) / word, 16 T_dco / lsb of that file's table): G at lock and
// after the first wrap in lock.
void first_wrap(const Params& params, const Tuning& tuning, double word, double share, uint32_t* at_lock,
                uint32_t* after) {
  LoopOptions options;
  options.noise = false;
  Loop loop(params, tuning, options);
  Setup s = setup_for(tuning, word, params.f_ref);
  double needed = 3036 * (28.0 + 1.0 / 1024) / word;
  loop.write(FCW, fcw_word(word));
  loop.write(GAIN, gain_word(s));
  loop.write(TUNE, tune_word(s));
  loop.write(LMS, (loop.read(LMS) & 0xF) | (static_cast<uint32_t>(std::lround(share * needed)) << 16));
  loop.write(CTRL, RUN | GEAR_X32 | LMS_EN);
  loop.run_until(1 << 14, [](const Cycle& c) { return c.lock; });
  *at_lock = g_now(loop);
  int last = -1;
  loop.run_until(1100, [&](const Cycle& c) {
    bool wrapped = last >= 0 && last - c.d > 100;
    last = c.d;
    return wrapped;
  });
  loop.run(200);
  *after = g_now(loop);
}

// G against the word, the probe gear and the wrap gear, at the tt parameter file
void gain_tests(const std::string& root) {
  Params tt = Params::load(root + "tests/cases/model_tt.json");
  Tuning tt_tuning(tt);
  uint32_t g_reset = 0, g_28 = 0;
  {
    LoopOptions quiet;
    quiet.noise = false;
    Loop plain(tt, tt_tuning, quiet);
    plain.run(10);
    g_reset = g_now(plain);
    plain.write(FCW, fcw_word(28.0));
    plain.run(10);
    g_28 = g_now(plain);
  }
  check(g_reset >= 2954 && g_reset <= 2960 && near(g_28 * 28.0 / (g_reset * 28.75), 1.0, 1.5e-3),
        "G from reset: " + std::to_string(g_reset) + " at 28.75 (16 T_dco / lsb 2957), " + std::to_string(g_28) +
        " after a write of 28.0 (x 28.75 / 28)");
  for (double share : {1.2, 0.8}) {
    uint32_t at_lock = 0, after = 0;
    long losses = 0;
    first_stretch(tt, tt_tuning, share, &at_lock, &after, &losses);
    double removed = (double(at_lock) - after) / (double(at_lock) - 3036);
    check(removed >= 0.85 && removed <= 1.15 && losses == 0,
          "probe gear at tt: G " + std::to_string(at_lock) + " at lock, " + std::to_string(after) +
          " 1300 cycles later, " + std::to_string(removed) + " of the error to 3036 removed (0.85 to 1.15), " +
          std::to_string(losses) + " losses of lock");
  }

  // 28 + 1/64 wraps every 64 cycles, far from an integer word, so the wrap gear takes its first wraps
  const double word = 28.0 + 1.0 / 64;
  const double needed = 3036 * (28.0 + 1.0 / 1024) / word;
  for (double share : {1.2, 0.8}) {
    uint32_t at_lock = 0, after = 0;
    first_wrap(tt, tt_tuning, word, share, &at_lock, &after);
    double removed = (double(at_lock) - after) / (double(at_lock) - needed);
    listed(removed >= 0.3 && removed <= 0.75, "wrap gear at tt, 28 + 1/64: G " + std::to_string(at_lock) +
          " at lock, " + std::to_string(after) + " after the first wrap, " + std::to_string(removed) +
          " of the error to " + std::to_string(needed) + " removed (0.3 to 0.75)");
  }
}

}  // namespace

// One Loop lives at a time, because deleting a Verilated model while another lives hangs in
// Verilator 5.046's scope table.
int main(int argc, char** argv) {
  std::string root = argc > 1 ? std::string(argv[1]) + "/" : "";
  gain_tests(root);
  Params params = Params::load(root + "tests/cases/model_nominal.json");
  Tuning tuning(params);
  bus_tests(params, tuning);
  disturbance_tests(params, tuning);
  locked_tests(params, tuning);
  tone_tests(params, tuning);

  std::printf("listed misses = %d\n", misses);
  std::printf("failures = %d\n", failures);
  return failures ? 1 : 0;
}

