#!/usr/bin/env bash
# Sequencer through the kit's ORFS flow, then timed at the slow and the fast corner: bash flow/run.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# tools
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME names no ORFS flow folder"

# stock flow, from scratch
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
design=ihp-sg13g2/fbi_seq/base
rm -rf "$work"/{logs,objects,reports,results}/$design
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the ORFS flow failed, see $work/flow.log"
fi
results=$work/results/$design
reports=$work/reports/$design
for file in "$results"/6_final.{odb,spef,gds} "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# one corner's Liberty in each run
for corner in slow fast; do
  lib=$("${orfs[@]}" print-${corner^^}_LIB_FILES | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ "$(wc -w <<< "$lib")" = 1 ] || fail "${corner^^}_LIB_FILES is not one Liberty file: '$lib'"
  STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "openroad failed timing the $corner corner, see $work/sta_$corner.log"
done

python3 "$root/flow/figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$work/logs/$design/5_2_route.log" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
