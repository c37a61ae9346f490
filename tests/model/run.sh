#!/bin/sh
# the model's command line: a missing or garbled parameter file must fail, and a run at the nominal
# parameters must print every figure of bench model
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
model=$root/build/model/sprigmodel
nominal=$root/tests/cases/model_nominal.json
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT INT TERM
failed=0

expect_fail() {   # name, arguments
  name=$1
  shift
  if "$model" "$@" > "$tmp/out" 2>&1; then
    echo "FAIL  sprigmodel $name: exit 0"
    failed=$((failed + 1))
  else
    echo "PASS  sprigmodel $name: $(tail -1 "$tmp/out")"
  fi
}

refuses() {   # name, text the message must hold, file
  if "$model" "$3" > "$tmp/out" 2>&1; then
    echo "FAIL  sprigmodel $1: exit 0"
    failed=$((failed + 1))
  elif grep -qF -- "$2" "$tmp/out"; then
    echo "PASS  sprigmodel $1: $(tail -1 "$tmp/out")"
  else
    echo "FAIL  sprigmodel $1: no \"$2\" in: $(tail -1 "$tmp/out")"
    failed=$((failed + 1))
  fi
}

refuses "on a missing file" "none.json: cannot be opened" "$tmp/none.json"
head -c 3000 "$nominal" > "$tmp/cut.json"
refuses "on a cut file" "cut.json: parse error at line 138" "$tmp/cut.json"
sed 's/"lead_window_s"/"lead_windw_s"/' "$nominal" > "$tmp/key.json"
refuses "on a misspelt key" "key.json: bbpd.lead_windw_s is not a known key" "$tmp/key.json"
expect_fail "--rate on a cut file" --rate "$tmp/cut.json"
expect_fail "without a file"
printf 'corner tt\n' > "$tmp/garbled.json"
refuses "on a file that is not JSON" "garbled.json: parse error at line 1" "$tmp/garbled.json"
sed 's/"noise_rms_s": [^,]*,/"noise_rms_s": "0.3 ps",/' "$nominal" > "$tmp/text.json"
refuses "on a number given as text" 'bbpd.noise_rms_s is "0.3 ps", not a number' "$tmp/text.json"
sed '/"delay_s": \[/{n;d}' "$nominal" > "$tmp/short.json"
refuses "on a DTC table of 255 codes" "dtc.delay_s has 255 entries, not 256" "$tmp/short.json"
sed 's/"noise_rms_s": [^,]*,/"noise_rms_s": null,/' "$nominal" > "$tmp/null.json"
refuses "on a null number" "bbpd.noise_rms_s is null, not a number" "$tmp/null.json"
sed 's/"noise_rms_s": [^,]*,/"noise_rms_s": NaN,/' "$nominal" > "$tmp/nan.json"
refuses "on a NaN" "last read: '\"noise_rms_s\": N'" "$tmp/nan.json"

# the logic bench refuses the same files, and an unknown check, before it runs a check
bench_fails() {   # name, arguments
  name=$1
  shift
  if "$root/build/model/logicbench" "$@" > "$tmp/out" 2>&1 || grep -q '^failures = ' "$tmp/out"; then
    echo "FAIL  logicbench $name: exit 0 or a failures figure"
    failed=$((failed + 1))
  else
    echo "PASS  logicbench $name: $(tail -1 "$tmp/out")"
  fi
}

bench_fails "on a missing file" "$tmp/none.json"
bench_fails "on a cut file" "$tmp/cut.json"
bench_fails "on a misspelt key" "$tmp/key.json"
bench_fails "on a file that is not JSON" "$tmp/garbled.json"
bench_fails "on a null number" "$tmp/null.json"
bench_fails "on an unknown check" "$nominal" --only none

if "$model" "$nominal" > "$tmp/figures" 2> "$tmp/err"; then
  for name in fine_step_ratio quant_ratio sdf_growth_pi sdf_growth_pole sdf_dco_over_sign coldstart_us relock_us \
              relock_from_disturbance_us relock_write_us drift_band_changes bandwidth_mhz \
              bandwidth_linear_mhz bandwidth_agreement \
              phase_margin_deg jitter_ps spur_dbc sigma_t_ps sigma_df_khz \
              cal_settle_us cal_error_rms_ps; do
    if grep -Eq "^$name = " "$tmp/figures"; then
      echo "PASS  sprigmodel prints $name: $(grep -E "^$name = " "$tmp/figures" | sed 's/.* = //')"
    else
      echo "FAIL  sprigmodel prints no $name"
      failed=$((failed + 1))
    fi
  done
else
  cat "$tmp/err"
  echo "FAIL  sprigmodel on the nominal parameters"
  failed=$((failed + 1))
fi

# noise by source: the linearised sum against the event-driven run's own spectrum from 2 to 20 MHz, where
# the DCO's term leads (a factor of 2 in a density is 3 dB)
expect_fail "--sources on a cut file" --sources "$tmp/cut.json"
if "$model" --sources "$nominal" > "$tmp/sources" 2> "$tmp/err"; then
  verdict=$(awk '$1 == "f_hz" { header = ($2 == "dco" && $7 == "linear" && $8 == "model") }
                 $1 + 0 >= 2e6 && $1 + 0 <= 2e7 { n++; d = $8 - $7; if (d < 0) d = -d; if (d > worst) worst = d }
                 END { if (header && n >= 18 && worst < 1.5) printf "PASS %.2f", worst; else printf "FAIL %s", (n ? worst : "no rows") }' "$tmp/sources")
  echo "${verdict%% *}  sources: linearised sum against the model's spectrum, 2 to 20 MHz, ${verdict#* } dB apart at most (under 1.5)"
  [ "${verdict%% *}" = PASS ] || failed=$((failed + 1))
else
  cat "$tmp/err"
  echo "FAIL  sources on the nominal parameters"
  failed=$((failed + 1))
fi

# a manual start in x8: the first decision moves the linear code by beta (1/8 LSB) x 8 over 2^a_sh, 16 at
# beta 32 and 8 at beta 16, which the segment's region 4 (61/64 of a DCO code each) turns into 15.25 and
# 7.63 DCO codes from 1100
for case in 32:1115 16:1108; do
  beta=${case%:*}
  want=${case#*:}
  got=$("$model" --step 28.75 34 1100 2959 20 3 --gains "$beta" 64 1 "$nominal" 2> "$tmp/err" | awk '$1 == "0" { print $4 }')
  if [ "$got" = "$want" ]; then
    echo "PASS  step response at beta $beta: first code $got"
  else
    echo "FAIL  step response at beta $beta: first code ${got:-missing}, expected $want"
    failed=$((failed + 1))
  fi
done
expect_fail "--step with beta 0" --step 28.75 34 1100 2959 20 3 --gains 0 64 1 "$nominal"

# the loop itself: locked at an integer and a fractional word, the time error at the detector stays
# small (a swapped sign runs away, a DTC code a cycle late leaves a 90 ps sawtooth); 2.33 and 2.33 ps
# recorded, the bounds 1.5 times those
for case in 28.0:3.5 28.25:3.5; do
  word=${case%:*}
  bound=${case#*:}
  if "$model" --trace "$word" 4000 "$nominal" > "$tmp/trace" 2> "$tmp/err"; then
    verdict=$(awk -v bound="$bound" 'NR > 3001 { n++; s += $6 * $6 } END { if (n == 1000 && sqrt(s / n) < bound) printf "PASS %.2f", sqrt(s / n); else printf "FAIL %s", (n ? sqrt(s / n) : "no lines") }' "$tmp/trace")
    echo "${verdict%% *}  loop at $word: rms time error over cycles 3000 to 4000 ${verdict#* } ps (under $bound ps)"
    [ "${verdict%% *}" = PASS ] || failed=$((failed + 1))
  else
    cat "$tmp/err"
    echo "FAIL  loop at $word: the trace did not run"
    failed=$((failed + 1))
  fi
done

echo "failures = $failed"
[ "$failed" -eq 0 ]
