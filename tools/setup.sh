#!/usr/bin/env bash
set -euo pipefail
missing_apt=()
need() { command -v "$1" >/dev/null 2>&1 || missing_apt+=("$2"); }
need ngspice ngspice
need iverilog iverilog
need verilator verilator
need make make
need python3 python3
need xschem xschem
need xvfb-run xvfb   # docs/gen/plot_schematics.sh: xschem draws a PNG only on an X display
need xauth xauth     # xvfb-run needs it (only a recommendation of xvfb)
if [ ${#missing_apt[@]} -gt 0 ]; then
  echo "setup: installing ${missing_apt[*]} from Debian's packages"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends "${missing_apt[@]}"
fi
python3 -c 'import numpy, scipy' 2>/dev/null || python3 -m pip install --quiet numpy scipy
for tool in openvaf signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH; this machine's image provides it (see README, Tools)" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ] \
  || { echo "setup: PDK_ROOT must hold asap7 with models/osdi/bsimcmg.osdi" >&2; exit 1; }
# the leaf cells' SPICE, from their schematics
make -C "$(dirname "$0")/.." --no-print-directory netlists
exit 0
