#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "loop.h"
#include "params.h"
#include "setup.h"

namespace {

constexpr long START_LIMIT = 2000;      // 20 us
constexpr double COLD_LIMIT = 8.0;      // us, cold start
constexpr long SEARCH_LIMIT = 300;      // 3 us
constexpr double FINE_MARGIN = 5e6;     // Hz, the word inside the band's fine range
constexpr long FALL_LIMIT = 100;        // 1 us
constexpr long RELOCK_LIMIT = 1000;     // 10 us
constexpr long HELD = 500;
constexpr double DRIFT = 20e6 / 1e-3;   // Hz/s
constexpr long DRIFT_CYCLES = 100000;   // 1 ms
constexpr long QUIET_CYCLES = 2000000;  // each word of the false-alarm run
constexpr double FALSE_ALARM_RATE = 1e-8;
constexpr int TEAR_READS = 200;         // at each bus clock
constexpr long FAIL_LIMIT = 30000;
constexpr double DTC_SHRINK = 0.64;     // 1.88 ps to 1.2 ps, so G would need about 290

const uint32_t ALL_ON = RUN | GEAR_X32 | LMS_EN | CAL_EN | DITHER_EN | LOL_EN;

enum State { IDLE = 0, SEARCH = 2, FINE_PRESET = 4, ACQUIRE = 6, TRACK = 7, LOCKED = 8, FAIL = 9 };

int failures = 0;
uint64_t seed = 1;

void verdict(bool ok, const std::string& text) {
  std::printf("%s  %s\n", ok ? "PASS" : "FAIL", text.c_str());
  std::fflush(stdout);
  if (!ok) failures++;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
  char text[512];
  va_list args;
  va_start(args, pattern);
  std::vsnprintf(text, sizeof text, pattern, args);
  va_end(args);
  return text;
}

struct Status {
  bool lock, no_band, d_sat, cal_range, gear_timeout, lol_seen, fail;
  int state, band, fine, gear;
};

Status decode(uint32_t w) {
  Status s;
  s.lock = w & 1;
  s.state = (w >> 1) & 0xF;
  s.band = (w >> 5) & 0x3F;
  s.fine = (w >> 11) & 0x7FF;
  s.gear = (w >> 22) & 3;
  s.no_band = (w >> 24) & 1;
  s.d_sat = (w >> 25) & 1;
  s.cal_range = (w >> 26) & 1;
  s.gear_timeout = (w >> 27) & 1;
  s.lol_seen = (w >> 28) & 1;
  s.fail = (w >> 29) & 1;
  return s;
}

struct Bench {
  const Params& params;
  const Tuning& tuning;

  LoopOptions options(double phase, uint64_t offset) const {
    LoopOptions o;
    o.seed = seed + offset;
    o.start_phase = phase;
    return o;
  }

  // bring-up: word and TUNE, then run; GAIN stays at its reset, since the core measures the step
  void start(Loop& loop, double word, uint32_t ctrl = ALL_ON) const {
    Setup s = setup_for(tuning, word, params.f_ref);
    loop.write(FCW, fcw_word(word));
    loop.write(TUNE, tune_word(s));
    loop.write(CTRL, ctrl);
  }

  double offset_mhz(const Status& s, double word) const {
    return (tuning.freq(s.band, s.fine) - word * params.f_ref) / 1e6;
  }
};

// From reset to the lock flag, then the status as a driver reads it. The search must end within 3 us at a
// band whose fine range holds the word 5 MHz from either end, and lock must come within 8 us.
void cold_starts(const Bench& b) {
  for (double word : {28.0, 28.75, 29.0 + 63.0 / 64, 30.0}) {
    for (int i = 0; i < 4; i++) {
      Loop loop(b.params, b.tuning, b.options(i / 4.0, 11 * i));
      b.start(loop, word);
      long searching = -1, search = -1;
      bool locked = loop.run_until(START_LIMIT, [&](const Cycle& c) {
        if (c.state == SEARCH && searching < 0) searching = c.k;
        if (c.state == FINE_PRESET && search < 0) search = c.k - searching;
        return c.lock;
      });
      double t = loop.now() * 1e6;
      Status s = decode(loop.read(STATUS));
      int nearest = setup_for(b.tuning, word, b.params.f_ref).band;
      double off = b.offset_mhz(s, word);
      int margin = static_cast<int>(std::ceil(FINE_MARGIN / b.tuning.step_mean(s.band)));
      bool ok = locked && t <= COLD_LIMIT && search >= 0 && search <= SEARCH_LIMIT && s.lock && s.state == LOCKED &&
                !s.fail && !s.no_band && std::abs(s.band - nearest) <= 1 && s.fine >= margin &&
                s.fine <= 2047 - margin && std::fabs(off) < 1.0;
      verdict(ok, format("cold start at %.6f, divider phase %d/4: %s %.2f us (limit 8), search %.2f us (limit 3), "
                         "STATUS lock %d state %d band %d (nearest %d) fine %d (%d to %d), %.2f MHz from the word",
                         word, i, locked ? "lock at" : "no lock in", t, search / 100.0, s.lock, s.state, s.band,
                         nearest, s.fine, margin, 2047 - margin, off));
    }
  }
}

// locked at 28.75, a write of 28.85
void relock(const Bench& b) {
  for (int i = 0; i < 4; i++) {
    Loop loop(b.params, b.tuning, b.options(i / 4.0, 101 + i));
    b.start(loop, 28.75);
    if (!loop.run_until(START_LIMIT, [](const Cycle& c) { return c.lock; })) {
      verdict(false, format("relock, divider phase %d/4: no first lock at 28.75 in 20 us", i));
      continue;
    }
    loop.run(HELD);
    long write_at = loop.cycle();
    loop.write(FCW, fcw_word(28.85));
    long fell = -1, back = -1;
    bool searched = false;
    loop.run_until(RELOCK_LIMIT + 1, [&](const Cycle& c) {
      searched |= c.state == SEARCH;
      if (fell < 0 && !c.lock) fell = c.k + 1 - write_at;
      if (fell >= 0 && c.lock) back = c.k + 1 - write_at;
      return back >= 0;
    });
    Status s = decode(loop.read(STATUS));
    double off = b.offset_mhz(s, 28.85);
    bool ok = fell >= 0 && fell <= FALL_LIMIT && back >= 0 && back <= RELOCK_LIMIT && s.lock && s.state == LOCKED &&
              std::fabs(off) < 1.0;
    verdict(ok, format("relock, divider phase %d/4: 28.75 to 28.85 while locked, lock fell %.2f us and returned "
                       "%.2f us after the write (limits 1 and 10 us)%s, STATUS lock %d state %d band %d, %.2f MHz "
                       "from the word", i, fell < 0 ? NAN : fell / 100.0, back < 0 ? NAN : back / 100.0,
                       searched ? ", through a search" : "", s.lock, s.state, s.band, off));
  }
}

// The ring drifts 20 MHz in 1 ms. A fall of lock is allowed only with a band hop, and lock must come
// back within 10 us of it.
void drift(const Bench& b) {
  for (double word : {28.0, 28.75}) {
    for (double sign : {1.0, -1.0}) {
      Loop loop(b.params, b.tuning, b.options(0, 201));
      b.start(loop, word);
      if (!loop.run_until(START_LIMIT, [](const Cycle& c) { return c.lock; })) {
        verdict(false, format("drift %+.0f MHz/ms at %.2f: no first lock in 20 us", sign * DRIFT * 1e-9, word));
        continue;
      }
      loop.run(2000);
      int band = loop.core().band(), fine = loop.core().fine();
      loop.set_drift(sign * DRIFT);
      std::vector<long> falls, hops;
      long longest = 0, unlocked = 0;
      bool was = true, searched = false;
      loop.run(DRIFT_CYCLES, [&](const Cycle& c) {
        if (c.band != band) hops.push_back(c.k);
        if (was && !c.lock) falls.push_back(c.k);
        unlocked = c.lock ? 0 : unlocked + 1;
        longest = std::max(longest, unlocked);
        searched |= c.state == SEARCH || c.state == FAIL;
        was = c.lock;
        band = c.band;
      });
      // the band lines change a few edges after the rail test drops lock
      long bare_falls = 0;
      for (long fall : falls)
        bare_falls += std::none_of(hops.begin(), hops.end(), [&](long hop) { return std::labs(hop - fall) <= 4; });
      Status s = decode(loop.read(STATUS));
      bool ok = bare_falls == 0 && longest <= RELOCK_LIMIT && !searched && s.lock && s.state == LOCKED && !s.d_sat;
      verdict(ok, format("drift %+.0f MHz/ms for 1 ms at %.2f: fine %d to %d, %ld band hops, %ld falls of lock (%ld "
                         "without a hop), longest unlocked %.2f us%s, STATUS lock %d state %d band %d d_sat %d",
                         sign * DRIFT * 1e-9, word, fine, s.fine, static_cast<long>(hops.size()),
                         static_cast<long>(falls.size()), bare_falls, longest / 100.0,
                         searched ? ", searched or failed" : "", s.lock, s.state, s.band, s.d_sat));
    }
  }
}

// The fine code crosses 511 to 512 (every bit but the top one flips) while STATUS is read with
// the bus clock's rate and phase moved before every read. Each snapshot must hold a fine code that the
// lines carried during its transfer, and whole fields beside it.
void status_tear(const Bench& b) {
  Setup s = setup_for(b.tuning, 28.75, b.params.f_ref);
  int band = s.band;
  double word = b.tuning.freq(band, 511.5) / b.params.f_ref;
  // a manual start has no divider reset, so the ring's phase is set on entering acquisition, as an
  // initial condition, with the first divided edge on a reference edge
  LoopOptions o = b.options(0, 301);
  o.place_on_acquire = true;
  Loop loop(b.params, b.tuning, o);
  loop.write(CTRL, 0);
  loop.write(FCW, fcw_word(word));
  loop.write(GAIN, gain_word(s));
  loop.write(TUNE, tune_word(s));
  loop.write(PRESET, band | (511u << 16));
  loop.write(CTRL, RUN | MANUAL | GEAR_X8 | LMS_EN);
  loop.run(3000);

  const double halves[] = {10e-9, 6.25e-9, 3.65e-9};  // 50, 80 and 137 MHz
  long torn = 0, crossing = 0, reads = 0, wrong_band = 0, wrong_state = 0, low = 0, high = 0;
  int example_fine = -1;
  std::set<int> example;
  int previous = loop.core().fine();
  for (double half : halves) {
    for (int i = 0; i < TEAR_READS; i++) {
      double share = std::fmod(0.6180339887 * (i + 1) + 0.37 * half * 1e9, 1.0);
      loop.set_bus_clock(half, share * 2 * half + (i % 5) * 1e-9);
      std::set<int> seen = {previous};
      uint32_t word_read = loop.read(STATUS, [&](const Cycle& c) { seen.insert(c.fine); });
      previous = loop.core().fine();
      Status st = decode(word_read);
      reads++;
      if (!seen.count(st.fine)) {
        torn++;
        if (example_fine < 0) example_fine = st.fine, example = seen;
      }
      if (*seen.begin() <= 511 && *seen.rbegin() >= 512) crossing++;
      low += st.fine == 511;
      high += st.fine == 512;
      wrong_band += st.band != band;
      wrong_state += st.state != ACQUIRE && st.state != TRACK && st.state != LOCKED;
      loop.run(1 + i % 3);
    }
  }
  loop.set_bus_clock(6.25e-9, 6.25e-9);
  std::string shown;
  for (int f : example) shown += " " + std::to_string(f);
  bool ok = torn == 0 && wrong_band == 0 && wrong_state == 0 && crossing >= reads / 10 && low >= 20 && high >= 20;
  verdict(ok, format("STATUS across fine 511/512 at band %d, word %.6f: %ld reads at 50, 80 and 137 MHz with pclk's "
                     "phase moved each time, %ld while the code crossed 511/512, %ld read 511 and %ld read 512; %ld "
                     "fine fields outside the codes of their transfer%s, %ld wrong bands, %ld wrong states",
                     band, word, reads, crossing, low, high, torn,
                     example_fine < 0 ? "" : (" (first: " + std::to_string(example_fine) + " against" + shown + ")").c_str(),
                     wrong_band, wrong_state));
}

// A locked loop with the model's noise must go 10^8 reference cycles between false alarms. Over
// 2 x 10^6 cycles a word that rate expects 0.02, so the count allowed is 0: one false alarm here
// would be 50 times the stated rate.
void false_alarms(const Bench& b) {
  for (double word : {28.0, 28.75}) {
    Loop loop(b.params, b.tuning, b.options(0, 401));
    b.start(loop, word);
    if (!loop.run_until(START_LIMIT, [](const Cycle& c) { return c.lock; })) {
      verdict(false, format("false alarms at %.2f: no first lock in 20 us", word));
      continue;
    }
    loop.run(HELD);
    loop.read(STATUS);
    long falls = 0;
    bool was = true;
    loop.run(QUIET_CYCLES, [&](const Cycle& c) {
      falls += was && !c.lock;
      was = c.lock;
    });
    Status s = decode(loop.read(STATUS));
    double expected = QUIET_CYCLES * FALSE_ALARM_RATE;
    long allowed = static_cast<long>(std::floor(expected));
    bool ok = falls <= allowed && !s.lol_seen && s.lock;
    verdict(ok, format("false alarms at %.2f over %ld locked cycles with noise: %ld falls of lock, lol_seen %d (the "
                       "stated rate of one in 10^8 cycles expects %.2f, %ld allowed)", word, QUIET_CYCLES, falls,
                       s.lol_seen, expected, allowed));
  }
}

// STATUS polled as a driver would, until fail or the limit
bool poll_until_fail(Loop& loop, long limit, Status& last, bool& saw_d_sat, long& at) {
  saw_d_sat = false;
  long start = loop.cycle();
  while (loop.cycle() - start < limit) {
    loop.run(10);
    last = decode(loop.read(STATUS));
    saw_d_sat |= last.d_sat;
    if (last.fail) {
      at = loop.cycle();
      return true;
    }
  }
  at = loop.cycle();
  return false;
}

// calibration that can't succeed ends in its status bit and in the fail state, never a hang
void cannot_calibrate(const Bench& b) {
  // 20.0 is 2.0 GHz, under band 0; a word write in the fail state then searches again
  {
    Loop loop(b.params, b.tuning, b.options(0, 501));
    b.start(loop, 20.0);
    Status s{};
    bool saw = false;
    long at = 0;
    bool failed = poll_until_fail(loop, 3000, s, saw, at);
    loop.run(500);
    Status held = decode(loop.read(STATUS));
    loop.write(FCW, fcw_word(28.75));
    long written = loop.cycle();
    bool locked = loop.run_until(START_LIMIT, [](const Cycle& c) { return c.lock; });
    Status after = decode(loop.read(STATUS));
    bool ok = failed && s.no_band && s.state == FAIL && !s.lock && held.fail && held.no_band && locked && after.lock;
    verdict(ok, format("word 20.0, under band 0: %s %.2f us with no_band %d state %d, still failed 5 us later %d; "
                       "a write of 28.75 then locks %.2f us after the write (no_band %d, held until the next run)", failed ? "fail at" : "no fail in",
                       at / 100.0, s.no_band, s.state, held.fail, locked ? (loop.cycle() - written) / 100.0 : NAN,
                       after.no_band));
  }

  // a DTC step of 1.2 ps: G would need about 290, above its limit of 250.0
  {
    Params small = b.params;
    for (double& t : small.dtc_delay) t = small.dtc_delay[0] + (t - b.params.dtc_delay[0]) * DTC_SHRINK;
    Loop loop(small, b.tuning, b.options(0, 601));
    b.start(loop, 28.75);
    Status s{};
    bool saw = false;
    long at = 0;
    bool failed = poll_until_fail(loop, FAIL_LIMIT, s, saw, at);
    uint32_t g = loop.read(STATUS2) & 0xFFF;
    loop.run(500);
    Status held = decode(loop.read(STATUS));
    bool ok = failed && saw && !s.no_band && s.state == FAIL && !s.lock && held.fail;
    verdict(ok, format("DTC step %.2f ps at 28.75 (G would need %.0f): %s %.2f us, d_sat seen %d, G %.4f, "
                       "state %d, lock %d, still failed 5 us later %d", 1e12 * (small.dtc_delay[255] - small.dtc_delay[0]) / 255,
                       255 / (28.75 * b.params.f_ref * (small.dtc_delay[255] - small.dtc_delay[0])),
                       failed ? "fail at" : "no fail in", at / 100.0, saw, g / 16.0, s.state, s.lock, held.fail));
  }
}

}  // namespace

int main(int argc, char** argv) {
  std::string path, only;
  for (int i = 1; i < argc; i++) {
    if (!std::strcmp(argv[i], "--seed") && i + 1 < argc) seed = std::stoull(argv[++i]);
    else if (!std::strcmp(argv[i], "--only") && i + 1 < argc) only = argv[++i];
    else if (argv[i][0] == '-') {
      std::fprintf(stderr, "logicbench: unknown option %s\n", argv[i]);
      return 2;
    } else path = argv[i];
  }
  if (path.empty()) {
    std::fprintf(stderr, "usage: logicbench PARAMS.json [--seed N] [--only cold|relock|drift|status|alarms|fail]\n");
    return 2;
  }
  try {
    Params params = Params::load(path);
    Tuning tuning(params);
    if (!Core::has_sequencer) throw std::runtime_error("this sprig_core has no sequencer or register bus");
    const std::pair<const char*, void (*)(const Bench&)> checks[] = {
        {"cold", cold_starts}, {"relock", relock}, {"drift", drift}, {"status", status_tear},
        {"alarms", false_alarms}, {"fail", cannot_calibrate}};
    if (!only.empty() && std::none_of(std::begin(checks), std::end(checks), [&](const auto& c) { return only == c.first; }))
      throw std::runtime_error("no check named " + only);
    std::printf("note: logic bench on %s (corner %s, source %s), seed %llu\n", params.path.c_str(),
                params.corner.c_str(), params.source.c_str(), static_cast<unsigned long long>(seed));
    Bench b{params, tuning};
    for (const auto& [name, check] : checks)
      if (only.empty() || only == name) check(b);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logicbench: %s\n", e.what());
    return 2;
  }
  std::printf("failures = %d\n", failures);
  return failures ? 1 : 0;
}
