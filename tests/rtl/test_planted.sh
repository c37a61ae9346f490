#!/bin/sh
# Planted-bug test: tb_sprig_core must pass on the RTL as it is and FAIL on the RTL with
# tests/faults/dtc_code_slip.patch applied (the DTC code one cycle late against the modulus).
# Works on copies of rtl/ and tests/rtl/ in a temporary folder; the repository is not touched.
# Succeeds only if the clean run passes and the patched run compiles and fails; prints what it caught.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT INT TERM

for v in clean fault; do
  mkdir -p "$tmp/$v/tests"
  cp -R "$root/rtl" "$tmp/$v/rtl"
  cp -R "$root/tests/rtl" "$tmp/$v/tests/rtl"
done
if ! patch -p1 -s -d "$tmp/fault" < "$root/tests/faults/dtc_code_slip.patch"; then
  echo "test_planted: the patch does not apply"
  exit 1
fi
if cmp -s "$tmp/clean/rtl/dtc_ctrl.sv" "$tmp/fault/rtl/dtc_ctrl.sv"; then
  echo "test_planted: the patch changed nothing"
  exit 1
fi

run_bench() {   # folder; leaves its log in folder/log, returns the bench's status (2: no compile)
  iverilog -g2012 -Wall -s tb_sprig_core -o "$1/tb.vvp" "$1"/rtl/*.sv "$1/tests/rtl/tb_sprig_core.sv" \
    > "$1/log" 2>&1 || return 2
  vvp -n "$1/tb.vvp" > "$1/log" 2>&1
}

run_bench "$tmp/clean"
rc_clean=$?
run_bench "$tmp/fault"
rc_fault=$?

status=0
if [ "$rc_clean" -eq 0 ] && grep -q '^failures = 0$' "$tmp/clean/log"; then
  echo "clean RTL: tb_sprig_core passes"
else
  echo "clean RTL: tb_sprig_core FAILS (exit $rc_clean); the planted test means nothing until it passes"
  grep -E '^FAIL' "$tmp/clean/log" | head -10
  status=1
fi
if [ "$rc_fault" -eq 2 ]; then
  echo "patched RTL: does not compile, so the bench caught nothing"
  cat "$tmp/fault/log"
  status=1
elif [ "$rc_fault" -ne 0 ] && grep -q '^FAIL' "$tmp/fault/log"; then
  echo "patched RTL: tb_sprig_core fails, as it must (exit $rc_fault, $(grep -E '^failures = ' "$tmp/fault/log"))"
  grep -E '^FAIL' "$tmp/fault/log" | sed 's/^FAIL: /caught: /'
else
  echo "patched RTL: tb_sprig_core PASSES: the one-cycle slip of the DTC code went unseen"
  status=1
fi
exit $status
