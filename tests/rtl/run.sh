#!/bin/sh
# every bench in tests/rtl, a Verilator lint and a latch-free Yosys synthesis; build files go to a
# temporary folder. With bench names (tb_...) as arguments, those benches alone.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT INT TERM
cd "$root" || exit 2

failed=0
steps=0
step_result() {   # name, status (0 = pass), detail
  steps=$((steps + 1))
  if [ "$2" -eq 0 ]; then
    echo "PASS  $1  $3"
  else
    echo "FAIL  $1  $3"
    failed=$((failed + 1))
  fi
}

# Benches. Each prints PASS/FAIL lines and 'failures = N' and exits non-zero on a failure; a compile
# warning also fails its bench. They run four at a time and are judged in name order.
export tmp
if [ $# -gt 0 ]; then
  names="$*"
  for name in $names; do
    [ -f "tests/rtl/$name.sv" ] || { echo "run.sh: no bench tests/rtl/$name.sv"; exit 2; }
  done
else
  names=$(ls tests/rtl/tb_*.sv | xargs -n 1 basename | sed 's/\.sv$//')
fi
printf '%s\n' $names | xargs -P "${RTL_JOBS:-4}" -I NAME sh -c '
  if iverilog -g2012 -Wall -s NAME -o "$tmp/NAME.vvp" rtl/*.sv tests/rtl/NAME.sv > "$tmp/NAME.cc" 2>&1 \
      && [ ! -s "$tmp/NAME.cc" ]; then
    vvp -n "$tmp/NAME.vvp" > "$tmp/NAME.log" 2>&1
    echo $? > "$tmp/NAME.rc"
  fi'

for name in $names; do
  log="$tmp/$name.log"
  if [ ! -f "$tmp/$name.vvp" ]; then
    cat "$tmp/$name.cc"
    step_result "$name" 1 "(does not compile)"
    continue
  fi
  if [ -s "$tmp/$name.cc" ]; then
    cat "$tmp/$name.cc"
    step_result "$name" 1 "(compile warnings)"
    continue
  fi
  rc=$(cat "$tmp/$name.rc" 2>/dev/null)
  [ -n "$rc" ] || rc=99
  grep -E '^(FAIL|FATAL)' "$log" | head -20
  n=$(grep -E '^failures = [0-9]+$' "$log" | tail -1 | sed 's/^failures = //')
  [ -n "$n" ] || n=unknown
  extra=$(grep -E '^reset_unknowns = ' "$log" | tail -1)
  checks=$(grep -c '^PASS' "$log")
  if [ "$rc" -eq 0 ] && [ "$n" = 0 ]; then
    step_result "$name" 0 "($checks checks passed, failures = 0${extra:+, $extra})"
  else
    step_result "$name" 1 "(exit $rc, failures = $n${extra:+, $extra})"
  fi
done

if [ $# -gt 0 ]; then
  echo "run.sh: $failed of $steps steps failed"
  [ "$failed" -eq 0 ]
  exit
fi

# Lint. No waiver here; the RTL carries its own, each with its reason.
if verilator --lint-only -Wall --top-module sprig_core rtl/*.sv > "$tmp/lint.log" 2>&1; then
  step_result lint 0 "(verilator --lint-only -Wall, no warning)"
else
  grep -E '%(Warning|Error)' "$tmp/lint.log" | head -20
  step_result lint 1 "(verilator --lint-only -Wall)"
fi

# Synthesis: no latch may appear, and the cell count is reported. read_slang turns an incompletely
# assigned always_comb into a multiplexer fed back on itself rather than a latch cell, so 'check -assert'
# (no logic loop) stands beside the search for latch cells.
if yosys -q -l "$tmp/synth.log" -p "read_slang rtl/*.sv; synth -top sprig_core; check -assert; \
    select -assert-none t:\$dlatch* t:\$adlatch t:\$_DLATCH* t:\$sr t:\$_SR_*; tee -o $tmp/stat.txt stat" \
    > /dev/null 2>&1 && ! grep -qi 'latch inferred' "$tmp/synth.log"; then
  cells=$(grep -E '^ +[0-9]+ +cells$' "$tmp/stat.txt" | head -1 | awk '{print $1}')
  flops=$(grep -E '^ +[0-9]+ +\$_(S?DFF|DFFE|SDFFE|SDFFCE)[A-Z0-9_]*$' "$tmp/stat.txt" | awk '{s += $1} END {print s}')
  step_result synth 0 "(yosys synth -top sprig_core: $cells cells, $flops flip-flops, no latch)"
else
  grep -iE 'error|latch|assert|logic loop' "$tmp/synth.log" | head -20
  step_result synth 1 "(yosys synth -top sprig_core)"
fi

echo "run.sh: $failed of $steps steps failed"
[ "$failed" -eq 0 ]
