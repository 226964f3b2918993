#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"
rm -rf "$work" "$out/reports"
mkdir -p "$work" "$out/reports"
export TMPDIR=/tmp

for tool in openroad sta yosys /usr/bin/time; do
  if ! command -v "$tool" > /dev/null; then
    echo "flow bench: $tool is missing" >&2
    exit 1
  fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "flow bench: no ORFS Makefile under FLOW_HOME (${FLOW_HOME:-unset})" >&2
  exit 1
fi

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2
      OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)")
base=asap7/alom_logic/base
cpu=0
wall=0
# a step's wall and cpu seconds, added to the totals
timed() {
  local log=$1
  shift
  local rc=0
  /usr/bin/time -f '%e %U %S' -o "$out/time.txt" "$@" > "$log" 2>&1 || rc=$?
  read -r e u s < <(tail -n 1 "$out/time.txt")
  cpu=$(awk -v a="$cpu" -v u="$u" -v s="$s" 'BEGIN { print a + u + s }')
  wall=$(awk -v a="$wall" -v e="$e" 'BEGIN { print a + e }')
  return $rc
}
minutes() {
  awk -v c="$cpu" -v w="$wall" 'BEGIN { printf "flow_core_minutes = %.3g\nflow_wall_minutes = %.3g\n", c / 60, w / 60 }'
}

# synthesis to the routed design's report; the gds is not made
if ! timed "$out/flow.log" "${orfs[@]}" "$work/logs/$base/6_report.log"; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow bench: the flow failed (log: $out/flow.log)" >&2
  minutes
  exit 1
fi

libs() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
export ALOM_SLOW_LIBS ALOM_FAST_LIBS ALOM_TYP_LIBS
ALOM_SLOW_LIBS=$(libs WC_NLDM_LIB_FILES)
ALOM_FAST_LIBS=$(libs BC_NLDM_LIB_FILES)
ALOM_TYP_LIBS=$(libs TC_NLDM_LIB_FILES)
if [ -z "$ALOM_SLOW_LIBS" ] || [ -z "$ALOM_FAST_LIBS" ] || [ -z "$ALOM_TYP_LIBS" ]; then
  echo "flow bench: the platform's library lists are empty" >&2
  minutes
  exit 1
fi
export ALOM_ODB="$work/results/$base/6_final.odb" ALOM_SPEF="$work/results/$base/6_final.spef"
export ALOM_SDC="$root/flow/constraint.sdc" ALOM_DRC="$work/reports/$base/5_route_drc.rpt"
export ALOM_ANTENNA="$work/logs/$base/5_2_route.log"
export ALOM_FIGURES="$out/figures.txt" ALOM_REPORTS="$out/reports"
rm -f "$ALOM_FIGURES"
if ! timed "$out/report.log" openroad -exit -no_init -threads 1 "$root/flow/report.tcl" \
     || [ ! -s "$ALOM_FIGURES" ]; then
  tail -n 20 "$out/report.log" >&2
  echo "flow bench: the timing and power report failed (log: $out/report.log)" >&2
  minutes
  exit 1
fi
cat "$ALOM_FIGURES"
minutes
