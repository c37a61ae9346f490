#pragma once

// lead (bb = 1) when dtc_out rose more than offset and less than the lead window before ref_ck
struct Detector {
  double offset = 0, window = 0;

  bool lead(double lead_by) const { return lead_by > offset && lead_by < window; }
  double time_error(double lead_by) const { return offset - lead_by; }  // lag positive, zero at balance
};
