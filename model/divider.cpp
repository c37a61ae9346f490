#include "divider.h"

void Divider::reset() {
  for (int k = 0; k < 4; k++) f_[k] = m_[k] = false;
}

int Divider::step() {
  bool ck8_before = f_[2], out_before = m_[3];
  for (int k = 0; k < 4; k++) {
    bool mod_in = k == 3 ? true : m_[k + 1];
    bool p_k = (p_ >> k) & 1;
    bool f_before = f_[k];
    f_[k] = !f_before && !(m_[k] && p_k);
    m_[k] = f_before && mod_in;
    if (!(f_[k] && !f_before)) break;  // the next cell sees a rising edge only
  }
  int events = none;
  if (f_[2] != ck8_before) events |= f_[2] ? ck8_rise : ck8_fall;
  if (m_[3] != out_before) events |= m_[3] ? out_rise : out_fall;
  return events;
}
