#!/bin/sh
# Set-up for sprigclk on a fresh machine: installs what the project uses and checks the EDA tools.
#   sh scripts/setup.sh
# Debian packages: make, patch (planted-bug test), nlohmann-json3-dev (the model's parameter files).
# Python packages: numpy (benches' fits), matplotlib (plots). The EDA tools (ngspice 45 with d_cosim,
# Icarus Verilog 13, Verilator, Yosys, signoff) and the IHP SG13G2 kit come with the machine; a missing
# one is an error, never a skip.
set -eu
missing=""
for pkg in make patch; do
  command -v "$pkg" >/dev/null 2>&1 || missing="$missing $pkg"
done
[ -e /usr/include/nlohmann/json.hpp ] || missing="$missing nlohmann-json3-dev"
if [ -n "$missing" ]; then
  apt-get update -qq && apt-get install -y -qq $missing
fi
python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib
status=0
for tool in ngspice iverilog vvp verilator yosys signoff; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    status=1
  fi
done
pdk=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$pdk/ihp-sg13g2/libs.tech/ngspice/models" ]; then
  echo "setup: the IHP SG13G2 kit is not under $pdk" >&2
  status=1
fi
for lib in ivlng.so ivlng.vpi; do
  found=0
  for dir in /usr/local/lib/ngspice /usr/lib/ngspice /usr/lib/x86_64-linux-gnu/ngspice; do
    [ -e "$dir/$lib" ] && found=1
  done
  if [ "$found" -eq 0 ]; then
    echo "setup: ngspice's Icarus co-simulation library $lib is missing" >&2
    status=1
  fi
done
exit $status
