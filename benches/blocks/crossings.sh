#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd); cd "$root"
out=${CROSS_OUT:-build/crossings}
cases=${CROSS_CASES:-ss_cold ff_hot_low ss_rcff ff_rcss}
decks=${CROSS_DECKS:-ref_rx sel_ff outbuf pmux rdac_prop rdac_int tspc_div bbpd}
parts=${*:-blocks edge line}
mkdir -p "$out"

# a case as a signoff corner and the values that move off it
at() {
  case $1 in
    ss_cold) echo "--corner ss_0v665_125c --at temp=-40" ;;
    ff_hot_low) echo "--corner ff_0v735_m40c --at temp=125 --at vdd=0.665" ;;
    ss_rcff) echo "--corner ss_0v665_125c --at rscale=0.85 --at cscale=0.90" ;;
    ff_rcss) echo "--corner ff_0v735_m40c --at rscale=1.15 --at cscale=1.10" ;;
    *) echo "no such case: $1" >&2; return 2 ;;
  esac
}

# each run's printout and CPU time in FOLDER.out
block() {
  local f="$out/$1_$2"
  { /usr/bin/time -f "cpu_s=%U" benches/blocks/run.sh "benches/blocks/$1.sp" "$2" "$f"; } > "$f.out" 2>&1 \
    || { echo "FAILED $1 $2 (see $f.out)"; return 1; }
}

bench() {
  local f="$out/$1_$2" where
  where=$(at "$2") || return 1
  # shellcheck disable=SC2086
  { /usr/bin/time -f "cpu_s=%U" signoff sim signoff/alom.toml "$1" $where --at cwire=0.15f --out "$f"; } \
    > "$f.out" 2>&1 || { echo "FAILED $1 $2 (see $f.out)"; return 1; }
}
export -f block bench at; export out

rc=0
for p in $parts; do
  case $p in
    blocks) for d in $decks; do for c in $cases; do echo "block $d $c"; done; done ;;
    edge) for c in $cases; do echo "bench edge $c"; done ;;
    line) ;;
    *) echo "part must be blocks, edge or line" >&2; exit 2 ;;
  esac
done | xargs -P 2 -L 1 bash -c '"$0" "$@"' || rc=1

# the line bench runs two seeds at a time itself
if [[ " $parts " == *" line "* ]]; then
  for c in $cases; do bench line "$c" || rc=1; done
fi
exit $rc
