#include <cmath>
#include <cstdio>
#include <string>

#include "check.h"
#include "loop.h"

namespace {

// time from the call of a read to the pclk edge that completed it, ns
double read_time(Loop& loop, int addr, uint32_t* data = nullptr) {
  loop.run(2);
  double t = loop.now();
  uint32_t value = loop.read(addr);
  if (data) *data = value;
  return (loop.bus_done() - t) * 1e9;
}

}  // namespace

int main(int argc, char** argv) {
  std::string root = argc > 1 ? std::string(argv[1]) + "/" : "";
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
