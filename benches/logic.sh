#!/bin/sh
# Bench logic: build/model/logicbench (the logic around the model, driven through its register bus) and
# tests/rtl/tb_core_reset.sv in Icarus. Prints failures and reset_unknowns; exits non-zero only when a
# simulation can't run, so a failed check reaches its row as a figure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
params=${LOGIC_PARAMS:-tests/cases/model_tt.json}
mkdir -p "$work"
cd "$root" || exit 2

broken() {
  echo "logic.sh: $1" >&2
  exit 2
}

# figure lines of the parts are shown as notes, so that only the totals below are judged
show() {
  sed -E 's/^([a-z_]+) = /note: \1: /' "$1"
}

count_of() {   # name, log
  sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -1
}

# the bench program against the present rtl/ (a no-op when make model is up to date)
start=$(date +%s)
make -s model > "$work/make.log" 2>&1 || { tail -20 "$work/make.log" >&2; broken "make model failed"; }
[ -f "$params" ] || broken "no parameter file $params"
echo "note: logic bench parameters $params"

build/model/logicbench "$params" --seed 1 > "$work/logicbench.log" 2> "$work/logicbench.err"
rc=$?
show "$work/logicbench.log"
bench_failures=$(count_of failures "$work/logicbench.log")
if [ -z "$bench_failures" ] || [ "$rc" -gt 1 ]; then
  cat "$work/logicbench.err" >&2
  broken "build/model/logicbench did not run to its end (exit $rc)"
fi
middle=$(date +%s)

# reset test
iverilog -g2012 -s tb_core_reset -o "$work/tb_core_reset.vvp" rtl/*.sv tests/rtl/tb_core_reset.sv \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log" >&2; broken "the reset test does not compile"; }
vvp -n "$work/tb_core_reset.vvp" > "$work/reset.log" 2>&1
rc=$?
show "$work/reset.log"
reset_failures=$(count_of failures "$work/reset.log")
unknowns=$(count_of reset_unknowns "$work/reset.log")
if [ -z "$reset_failures" ] || [ -z "$unknowns" ]; then
  broken "the reset test did not run to its end (exit $rc)"
fi
end=$(date +%s)

echo "note: logic bench $((middle - start)) s with its build, reset test $((end - middle)) s"
echo "failures = $((bench_failures + reset_failures))"
echo "reset_unknowns = $unknowns"
