#pragma once

// four 2/3 cells, stepped one input (DCO) cycle at a time; per rising clock edge of cell k
//   F <= not F and not (M and p_k),  M <= F and mod_in  (mod_in = M of cell k+1, 1 for cell 4)
// cell 1 runs on the DCO, cell k+1 on F of cell k; ck8 = F of cell 3, div_out = M of cell 4
class Divider {
 public:
  enum Event { none = 0, ck8_rise = 1, ck8_fall = 2, out_rise = 4, out_fall = 8 };

  void reset();
  void latch(int p) { p_ = p; }
  int modulus() const { return 16 + p_; }
  int step();  // one DCO rising edge; returns the events it caused
  bool ck8() const { return f_[2]; }
  bool out() const { return m_[3]; }

 private:
  bool f_[4] = {}, m_[4] = {};
  int p_ = 0;
};
