#!/bin/sh
set -eu

fail() {
  echo "cfg_flow: $*" >&2
  exit 1
}

# the last "NAME = number" line of a log
figure() {
  value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
  printf '%s\n' "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$' || fail "no figure $1 in $2"
  printf '%s\n' "$value"
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work/design"
work=$(cd "$work" && pwd)

# run-time copies
for file in flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/cfg_report.tcl rtl/incus_cfg.sv; do
  [ -f "$root/$file" ] || fail "missing $file"
  cp "$root/$file" "$work/design/"
done
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# abc hangs when TMPDIR is long
export TMPDIR=/tmp
cd "$work"
config=$work/design/config.mk
flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" NUM_CORES=2 "$@"
}
setting() {
  flow -s "print-$1" | sed -n "s/^$1: //p"
}

# to the final stage and the flow's KLayout DRC; make lvs is left out, as its sky130hd deck
# can't read a resistor of the cells' CDL
if ! flow finish drc > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the flow failed; see $work/flow.log"
fi

results=$work/$(setting RESULTS_DIR)
reports=$work/$(setting REPORTS_DIR)
logs=$work/$(setting LOG_DIR)
for file in "$results/1_2_yosys.v" "$results/6_final.v" "$results/6_final.odb" "$results/6_final.spef" \
  "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$reports/6_drc_count.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# violations: detailed router, antennas after routing, KLayout DRC
routed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no final violation count in $logs/5_2_route.log"
[ "$routed" = "$logged" ] || fail "router report ($routed) and log ($logged) disagree"
antennas=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antennas" ] || fail "no antenna count in $logs/5_2_route.log"
layout=$(tr -d ' \n' < "$reports/6_drc_count.rpt")
printf '%s\n' "$layout" | grep -Eq '^[0-9]+$' || fail "unreadable $reports/6_drc_count.rpt"

# timing, one corner a session
for corner in slow fast; do
  liberty=$(setting "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
  CFG_CORNER=$corner CFG_LIBERTY=$liberty CFG_ODB=$results/6_final.odb CFG_SPEF=$results/6_final.spef \
    CFG_SDC=$work/design/constraint.sdc \
    openroad -no_init -exit -threads 2 "$work/design/cfg_report.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed; see $work/timing_$corner.log"
done

setup_slow=$(figure setup_slack_slow_ns timing_slow.log)
hold_slow=$(figure hold_slack_slow_ns timing_slow.log)
setup_fast=$(figure setup_slack_fast_ns timing_fast.log)
hold_fast=$(figure hold_slack_fast_ns timing_fast.log)
derate=$(figure derate_pct timing_slow.log)
[ "$derate" = "$(figure derate_pct timing_fast.log)" ] || fail "the corners were derated differently"
cells=$(figure cells timing_slow.log)
area=$(figure cell_area_um2 timing_slow.log)
die=$(figure die_area_um2 timing_slow.log)

echo "violations = $((routed + antennas + layout))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "derate_pct = $derate"
echo "cells = $cells"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"
