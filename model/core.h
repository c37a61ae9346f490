#pragma once
#include <cstdint>
#include <memory>

// register map
enum Register : int { CTRL = 0x00, FCW = 0x04, GAIN = 0x08, LMS = 0x0C, PRESET = 0x10,
                      STATUS = 0x14, STATUS2 = 0x18, COUNT = 0x1C, TUNE = 0x20 };
enum Control : uint32_t { RUN = 1, MANUAL = 2, GEAR_X1 = 0 << 2, GEAR_X8 = 1 << 2, GEAR_X32 = 2 << 2,
                          LMS_EN = 1 << 4, CAL_EN = 1 << 5, DITHER_EN = 1 << 6, LOL_EN = 1 << 7 };

inline uint32_t fcw_word(double n) { return static_cast<uint32_t>(n * 65536.0 + 0.5); }

// the Verilated sprig_core; a core without the register bus (the first logic landing) is driven
// through the same registers, kept here and put on its pins
class Core {
 public:
  Core();
  ~Core();
  static const bool has_bus;        // APB port on the core
  static const bool has_sequencer;  // search, lock, loss of lock, divider reset
  static const bool has_lms;

  void reset(bool active);
  void set_bb(bool bb);
  void set_ck8(bool level);
  void clk(bool level);
  void pclk(bool level);

  int band() const;
  int fine() const;
  double y() const;                 // filter output in linear codes, with its fraction
  double code() const;              // the DCO code the filter output maps to, with its fraction
  int p() const;
  int d() const;
  bool div_rst() const;
  bool lock() const;
  int state() const;                // sequencer state, -1 without one
  bool lol_seen() const;

  // bus pins (cores with the bus), or the emulated registers (cores without)
  void bus_drive(bool sel, bool enable, bool write, int addr, uint32_t data);
  bool bus_ready() const;
  uint32_t bus_rdata() const;
  bool bus_error() const;
  void direct_write(int addr, uint32_t data);
  uint32_t direct_read(int addr) const;

 private:
  struct State;
  std::unique_ptr<State> s_;
};
