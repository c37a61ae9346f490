#include "core.h"

#include "Vsprig_core.h"
#include "Vsprig_core___024root.h"
#include "verilated.h"

struct Core::State {
  VerilatedContext context;
  Vsprig_core top{&context};
  uint32_t reg[8] = {};
  bool reset = true;
  bool g_write = false;
};

Core::Core() : s_(new State) {
  s_->top.clk = 0;
  s_->top.rst_n = 0;
  s_->top.bb = 0;
#ifdef SPRIG_APB
  s_->top.presetn = 0;
  s_->top.pclk = 0;
  s_->top.psel = 0;
  s_->top.penable = 0;
  s_->top.pwrite = 0;
  s_->top.paddr = 0;
  s_->top.pwdata = 0;
  s_->top.ck8 = 0;
#endif
  s_->top.eval();
}

Core::~Core() { s_->top.final(); }

#ifdef SPRIG_APB

const bool Core::has_bus = true;
const bool Core::has_sequencer = true;
const bool Core::has_lms = true;

void Core::reset(bool active) {
  s_->top.rst_n = !active;
  s_->top.presetn = !active;
}
void Core::set_ck8(bool level) {
  s_->top.ck8 = level;
  s_->top.eval();
}
void Core::pclk(bool level) {
  s_->top.pclk = level;
  s_->top.eval();
}
int Core::band() const { return s_->top.cb; }
double Core::y() const { return s_->top.rootp->sprig_core__DOT__u_lf__DOT__y / 1024.0; }
double Core::code() const { return s_->top.rootp->sprig_core__DOT__u_lf__DOT__code / 1024.0; }
bool Core::div_rst() const { return s_->top.div_rst; }
bool Core::lock() const { return s_->top.lock; }
int Core::state() const { return s_->top.rootp->sprig_core__DOT__state; }
bool Core::lol_seen() const { return s_->top.rootp->sprig_core__DOT__lol_seen; }
void Core::bus_drive(bool sel, bool enable, bool write, int addr, uint32_t data) {
  s_->top.psel = sel;
  s_->top.penable = enable;
  s_->top.pwrite = write;
  s_->top.paddr = addr;
  s_->top.pwdata = data;
}
bool Core::bus_ready() const { return s_->top.pready; }
uint32_t Core::bus_rdata() const { return s_->top.prdata; }
bool Core::bus_error() const { return s_->top.pslverr; }
void Core::direct_write(int, uint32_t) {}
uint32_t Core::direct_read(int) const { return 0; }

#else

const bool Core::has_bus = false;
const bool Core::has_sequencer = false;
const bool Core::has_lms = false;

// CTRL.run is the reset; the core always starts at PRESET (manual) and the gear field is gear_init
void Core::reset(bool active) { s_->reset = active; s_->top.rst_n = !(active || !(s_->reg[0] & RUN)); }
void Core::set_ck8(bool) {}
void Core::pclk(bool) {}
int Core::band() const { return s_->top.cb; }
double Core::y() const { return s_->top.rootp->sprig_core__DOT__u_lf__DOT__y / 1024.0; }
double Core::code() const { return y(); }
bool Core::div_rst() const { return false; }
bool Core::lock() const { return false; }
int Core::state() const { return -1; }
bool Core::lol_seen() const { return false; }
void Core::bus_drive(bool, bool, bool, int, uint32_t) {}
bool Core::bus_ready() const { return true; }
uint32_t Core::bus_rdata() const { return 0; }
bool Core::bus_error() const { return false; }

void Core::direct_write(int addr, uint32_t data) {
  if (addr < 0 || addr > PRESET || addr % 4) return;
  s_->reg[addr / 4] = data;
  auto& t = s_->top;
  switch (addr) {
    case CTRL:
      t.gear_init = (data >> 2) & 3;
      reset(s_->reset);
      break;
    case FCW: t.fcw = data & 0x1FFFFF; break;
    case GAIN:
      t.beta = data & 0xFF;
      t.ki = (data >> 8) & 0xFF;
      t.a_sh = (data >> 16) & 3;
      break;
    case LMS:
      t.g_in = (data >> 16) & 0xFFF;
      s_->g_write = true;
      break;
    case PRESET:
      t.band = data & 0x3F;
      t.fine_preset = (data >> 16) & 0x7FF;
      break;
  }
}

uint32_t Core::direct_read(int addr) const {
  auto& t = s_->top;
  switch (addr) {
    case STATUS: return (t.cb << 5) | (static_cast<uint32_t>(fine()) << 11) | (t.gear << 22) |
                        (t.d_sat << 25) | (t.gear_timeout << 27);
    case STATUS2: return t.rootp->sprig_core__DOT__g | (64u << 16);
    case LMS: return static_cast<uint32_t>(t.rootp->sprig_core__DOT__g) << 16;
    default: return addr <= PRESET ? s_->reg[addr / 4] : 0;
  }
}

#endif

void Core::set_bb(bool bb) { s_->top.bb = bb; }

void Core::clk(bool level) {
  s_->top.clk = level;
#ifndef SPRIG_APB
  if (!level && s_->g_write && s_->top.rst_n) {
    s_->top.g_wr = 1;
  } else if (level && s_->top.g_wr) {
    s_->top.eval();
    s_->top.g_wr = 0;
    s_->g_write = false;
    return;
  }
#endif
  s_->top.eval();
}

int Core::fine() const {
  int lines = __builtin_popcount(s_->top.ft);
  return 128 * lines + s_->top.fb;
}
int Core::p() const { return s_->top.p; }
int Core::d() const { return s_->top.d; }
