#!/usr/bin/env bash
set -euo pipefail
deck=$(realpath "$1"); corner=${2:-tt}; out=${3:-build/blocks/$(basename "${deck%.sp}")_$corner}
root=$(cd "$(dirname "$0")/../.." && pwd)
[ -n "$(ls "$root"/build/netlists/*.sp 2>/dev/null)" ] || { echo "no leaf netlists in build/netlists: run make netlists" >&2; exit 1; }
case $corner in
  tt) proc=TT vdd=0.70 temp=25 rs=1.0 cs=1.0 ;;
  ss) proc=SS vdd=0.665 temp=125 rs=1.15 cs=1.10 ;;
  ff) proc=FF vdd=0.735 temp=-40 rs=0.85 cs=0.90 ;;
  ss_cold) proc=SS vdd=0.665 temp=-40 rs=1.15 cs=1.10 ;;
  ff_hot_low) proc=FF vdd=0.665 temp=125 rs=0.85 cs=0.90 ;;
  ss_rcff) proc=SS vdd=0.665 temp=125 rs=0.85 cs=0.90 ;;
  ff_rcss) proc=FF vdd=0.735 temp=-40 rs=1.15 cs=1.10 ;;
  *) echo "corner must be tt, ss, ff, ss_cold, ff_hot_low, ss_rcff or ff_rcss" >&2; exit 2 ;;
esac
mkdir -p "$out"; out=$(realpath "$out")
cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
{
  head -n 1 "$deck"
  echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_$proc.pm"
  echo ".temp $temp"
  echo ".param vdd=$vdd rscale=$rs cscale=$cs cwire=${CWIRE:-0.15f}"
  echo ".include $root/benches/common.sp"
  for cell in "$root"/build/netlists/*.sp; do   # only the cells that the deck instantiates or includes
    name=$(basename "$cell" .sp); grep -qiw -- "$name" "$deck" && echo ".include $cell"
  done
  tail -n +2 "$deck"
} > "$out/run.sp"
cd "$out" && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
grep -q "simulation(s) aborted\|Error" run.log && { grep -m5 "Error\|aborted" run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
