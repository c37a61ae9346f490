"""Writes model_nominal.json: the loop model's parameters from the plan's nominal figures at typical,
for developing the model before benches/model.py measures a corner. Run: python3 model_nominal.py"""
import json
import math
import os

F_LOW = 2.12e9           # band 0 at fine 0
KAPPA = 0.00746          # band code's share of the ring's load: f = F_LOW / (1 - KAPPA b)
RANGE_34 = 73.876e6      # fine range of band 34, scaling with f^2
THERM = 4.620e6          # each thermometer line
BIN = [36.2e3, 72.0e3, 144.3e3, 288.0e3, 576.5e3, 1152.0e3, 2306.8e3]


def band_f0(b):
    return F_LOW / (1 - KAPPA * b)


def fine_table(b):
    scale = (band_f0(b) / band_f0(34)) ** 2
    tilt = [1 + 0.0002 * math.sin(1.7 * i) for i in range(15)]
    return {"band": b, "f0_hz": band_f0(b), "therm_hz": [THERM * scale * t for t in tilt],
            "bin_hz": [w * scale for w in BIN]}


def main():
    fine_range = [RANGE_34 * (band_f0(b) / band_f0(34)) ** 2 for b in range(64)]
    lsb, fixed = 1.88e-12, 682e-12
    dtc = [fixed + lsb * c + 0.08e-12 * math.sin(math.pi * c / 255) + (0.03e-12 if c & 64 else 0.0)
           for c in range(256)]
    params = {
        "corner": "tt", "source": "nominal", "f_ref_hz": 100e6,
        "dco": {
            "band_f0_hz": [band_f0(b) for b in range(64)],
            "band_f2047_hz": [band_f0(b) + fine_range[b] for b in range(64)],
            "band_measured": [],
            "fine": [fine_table(b) for b in (33, 34, 35)],
            "settle_delay_s": 0.3e-9, "settle_tau_s": 0.35e-9,
        },
        "div": {"delay_s": 80e-12, "high_s": 2.8e-9, "release_s": 1.2e-9},
        "dtc": {"delay_s": dtc},
        "bbpd": {"offset_s": 0.5e-12, "noise_rms_s": 0.3e-12, "lead_window_s": 5e-9},
        "noise": {"dco_l1mhz_dbc": -92.0, "dco_flicker_corner_hz": 300e3,
                  "ref_jitter_rms_s": 0.3e-12, "dtc_noise_rms_s": 0.3e-12},
        "notes": {
            "source": "nominal figures of the plan at typical, not a measured corner; written by "
                      "tests/cases/model_nominal.py",
            "dco": "bands f = 2.12 GHz / (1 - 0.00746 b) (2.12 to 4.0 GHz), fine range 73.9 MHz at band 34 "
                   "scaling with f^2, thermometer lines 4.62 MHz, binary weights near 36 kHz a code, "
                   "largest step 44 kHz at the carries",
            "div": "80 ps from the DCO edge to div_out; the releasing DCO edge 1.2 ns after div_rst falls "
                   "(the reset's RC of about 0.9 ns, then retimed on the input clock)",
            "dtc": "682 ps fixed, 1.88 ps a code (the dtc bench at tt), 0.08 ps bow and a 0.03 ps step at bit 6",
            "bbpd": "offset 0.5 ps, 0.3 ps rms, lead window half a reference period",
            "noise": "L(1 MHz) -92 dBc/Hz white FM with a 300 kHz flicker corner; reference and DTC 0.3 ps rms",
        },
    }
    here = os.path.dirname(os.path.abspath(__file__))
    with open(os.path.join(here, "model_nominal.json"), "w") as out:
        json.dump(params, out, indent=1)
        out.write("\n")


if __name__ == "__main__":
    main()
