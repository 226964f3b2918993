#!/usr/bin/env bash
# The logic bench (no corners): builds the Verilator bench of the loop's logic (tb/alom_logic_tb.sv
# over rtl/*.sv) and runs it. stdout carries only its figures, "failures = N" and "checks = M"; the
# build and run logs are files in the build folder ($SIGNOFF_DIR when signoff runs it, else
# build/logic). Exits non-zero when the bench cannot build or run, or prints no figures; a bench that
# runs exits 0 whatever its failures (the sign-off judges the figure).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)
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
fail_line=$(grep -E '^failures = [0-9]+$' "$out/logic_run.log" | tail -n 1 || true)
check_line=$(grep -E '^checks = [0-9]+$' "$out/logic_run.log" | tail -n 1 || true)
if [ -z "$fail_line" ] || [ -z "$check_line" ]; then
  echo "logic bench: the run printed no figures (log: $out/logic_run.log)" >&2
  exit 1
fi
echo "$fail_line"
echo "$check_line"
