#include <cmath>
#include <cstdio>
#include <string>

#include "check.h"
#include "loop.h"
#include "setup.h"

namespace {

// time from the call of a read to the pclk edge that completed it, ns
double read_time(Loop& loop, int addr, uint32_t* data = nullptr) {
  loop.run(2);
  double t = loop.now();
  uint32_t value = loop.read(addr);
  if (data) *data = value;
  return (loop.bus_done() - t) * 1e9;
}


uint32_t g_now(Loop& loop) {
  loop.read(STATUS);
  return loop.read(STATUS2) & 0xFFF;
}

// From reset at 28 + 2^-10 with the tt parameter file, noise off, the calibration off and G written
// share x 3036 (16 T_dco / lsb of that file's table): G at lock and after the first wrap in lock.
void first_wrap(const Params& params, const Tuning& tuning, double share, uint32_t* at_lock, uint32_t* after) {
  LoopOptions options;
  options.noise = false;
  Loop loop(params, tuning, options);
  const double word = 28.0 + 1.0 / 1024;
  Setup s = setup_for(tuning, word, params.f_ref);
  loop.write(FCW, fcw_word(word));
  loop.write(GAIN, gain_word(s));
  loop.write(LMS, (loop.read(LMS) & 0xF) | (static_cast<uint32_t>(std::lround(share * 3036)) << 16));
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

}  // namespace

int main(int argc, char** argv) {
  std::string root = argc > 1 ? std::string(argv[1]) + "/" : "";

  // G against the word and the wrap gear, at the tt parameter file (one core at a time: a second
  // Verilated core alive beside the first hangs in its destructor)
  {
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
      first_wrap(tt, tt_tuning, share, &at_lock, &after);
      double removed = (double(at_lock) - after) / (double(at_lock) - 3036);
      check(removed >= 0.3 && removed <= 0.75, "wrap gear at tt: G " + std::to_string(at_lock) + " at lock, " +
            std::to_string(after) + " after the first wrap, " + std::to_string(removed) +
            " of the error to 3036 removed (0.3 to 0.75)");
    }
  }

  Params params = Params::load(root + "tests/cases/model_nominal.json");
  Tuning tuning(params);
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

  std::printf("failures = %d\n", failures);
  return failures ? 1 : 0;
}
