#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# verilator bench: a build or run failure stops the bench
rm -rf "$out/logic_obj"
if ! verilator --binary --timing --timescale 1ps/1ps -Wno-fatal --top-module alom_logic_tb -Mdir "$out/logic_obj" \
     -j 2 -CFLAGS -O1 -CFLAGS -DVL_USER_FINISH "$root"/rtl/*.sv "$root/tb/alom_logic_tb.sv" \
     "$root/tb/vl_finish.cpp" > "$out/logic_build.log" 2>&1; then
  tail -n 20 "$out/logic_build.log" >&2
  echo "logic bench: build failed (log: $out/logic_build.log)" >&2
  exit 1
fi
if ! "$out/logic_obj/Valom_logic_tb" +verilator+quiet > "$out/logic_run.log" 2>&1; then
  tail -n 20 "$out/logic_run.log" >&2
  echo "logic bench: run failed (log: $out/logic_run.log)" >&2
  exit 1
fi
fails=$(grep -E '^failures = [0-9]+$' "$out/logic_run.log" | tail -n 1 | awk '{print $3}' || true)
checks=$(grep -E '^checks = [0-9]+$' "$out/logic_run.log" | tail -n 1 | awk '{print $3}' || true)
if [ -z "$fails" ] || [ -z "$checks" ]; then
  echo "logic bench: the run printed no figures (log: $out/logic_run.log)" >&2
  exit 1
fi

# icarus reset test: one that cannot build, run or report counts as a failure
rfails=1
rchecks=1
if iverilog -g2012 -s alom_reset_tb -o "$out/reset.vvp" "$root/tb/alom_reset_tb.sv" "$root"/rtl/*.sv \
     > "$out/reset_build.log" 2>&1 && vvp -n "$out/reset.vvp" > "$out/reset_run.log" 2>&1; then
  f=$(grep -E '^failures = [0-9]+$' "$out/reset_run.log" | tail -n 1 | awk '{print $3}' || true)
  c=$(grep -E '^checks = [0-9]+$' "$out/reset_run.log" | tail -n 1 | awk '{print $3}' || true)
  if [ -n "$f" ] && [ -n "$c" ]; then
    rfails=$f
    rchecks=$c
  else
    echo "logic bench: the reset test printed no figures (log: $out/reset_run.log)" >&2
  fi
else
  echo "logic bench: the reset test did not build or run (logs: $out/reset_build.log, $out/reset_run.log)" >&2
fi
grep -E '^cal_fail_(slow|fast)_cycles = -?[0-9]+$' "$out/logic_run.log" || true
echo "reset_failures = $rfails"
echo "failures = $((fails + rfails))"
echo "checks = $((checks + rchecks))"
