#!/usr/bin/env bash
# docs/line_stage.png and docs/edge_mux.png, exported by xschem from the committed schematics
# (xschem draws a PNG only on an X display: xvfb-run gives it a virtual one)
set -euo pipefail
cd "$(dirname "$0")/../.."
for cell in line_stage edge_mux; do
  rm -f "docs/$cell.png"
  xvfb-run -a xschem -q --rcfile xschemrc --tcl 'set dark_colorscheme 0' \
    --command "xschem zoom_full; xschem print png docs/$cell.png 1600 1000" "cells/$cell.sch"
  [ -s "docs/$cell.png" ] || { echo "plot_schematics: xschem wrote no docs/$cell.png" >&2; exit 1; }
done
