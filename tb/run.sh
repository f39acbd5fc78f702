#!/usr/bin/env bash
# Build and run one sequencer bench in Icarus: tb/run.sh seq | reset
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
case "${1:-}" in
  seq) bench=fbi_seq_tb; figure=failures; sources=(rtl/fbi_seq.sv model/fbi_column_model.sv) ;;
  reset) bench=fbi_seq_reset_tb; figure=unknown_outputs; sources=(rtl/fbi_seq.sv) ;;
  *) echo "usage: tb/run.sh seq|reset" >&2; exit 2 ;;
esac
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/$bench.vvp" "$root/tb/$bench.sv" "${sources[@]/#/$root/}"
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"
grep -Eq "^$figure = [0-9]+$" "$out/$bench.log" || { echo "tb/run.sh: $bench printed no $figure" >&2; exit 1; }
