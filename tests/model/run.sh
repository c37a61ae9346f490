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

expect_fail "on a missing file" "$tmp/none.json"
head -c 3000 "$nominal" > "$tmp/cut.json"
expect_fail "on a cut file" "$tmp/cut.json"
sed 's/"lead_window_s"/"lead_windw_s"/' "$nominal" > "$tmp/key.json"
expect_fail "on a misspelt key" "$tmp/key.json"
expect_fail "--rate on a cut file" --rate "$tmp/cut.json"
expect_fail "without a file"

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
bench_fails "on an unknown check" "$nominal" --only none

if "$model" "$nominal" > "$tmp/figures" 2> "$tmp/err"; then
  for name in fine_step_ratio quant_ratio sdf_growth_pi sdf_growth_pole coldstart_us relock_us \
              bandwidth_mhz phase_margin_deg jitter_ps spur_dbc sigma_t_ps sigma_df_khz cal_settle_us \
              cal_error_rms_ps; do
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

# the loop itself: locked at an integer and a fractional word, the time error at the detector stays
# small (a swapped sign runs away, a DTC code a cycle late leaves a 90 ps sawtooth)
for word in 28.0 28.25; do
  if "$model" --trace "$word" 4000 "$nominal" > "$tmp/trace" 2> "$tmp/err"; then
    verdict=$(awk 'NR > 3001 { n++; s += $6 * $6 } END { if (n == 1000 && sqrt(s / n) < 30) printf "PASS %.2f", sqrt(s / n); else printf "FAIL %s", (n ? sqrt(s / n) : "no lines") }' "$tmp/trace")
    echo "${verdict%% *}  loop at $word: rms time error over cycles 3000 to 4000 ${verdict#* } ps (under 30 ps)"
    [ "${verdict%% *}" = PASS ] || failed=$((failed + 1))
  else
    cat "$tmp/err"
    echo "FAIL  loop at $word: the trace did not run"
    failed=$((failed + 1))
  fi
done

echo "failures = $failed"
[ "$failed" -eq 0 ]
