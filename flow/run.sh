#!/bin/bash
# wq_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2, flow/config.mk),
# from a clean build/flow, then its figures from the flow's reports:
#   setup_slack_ns = X   worst setup (and recovery) slack over the slow and fast corners
#   hold_slack_ns = X    worst hold (and removal) slack over the slow and fast corners
#   violations = N       detailed routing's DRC violations plus check_antennas' violating nets
# Each corner is timed alone (flow/sta.tcl) on the final database with its extracted
# parasitics and flow/constraint.sdc (5% derate). The routed netlist then runs the controller's
# three Icarus benches (tests/logic/run.sh gates). Exits non-zero when the flow fails, a report
# is missing or can't be read, or the routed netlist fails a bench. FLOW_JOBS (default 1) sets
# the flow's threads, FLOW_WORK its folder (default build/flow, emptied first).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -d "$FLOW_HOME" ] || { echo "run.sh: no flow at $FLOW_HOME"; exit 1; }
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
jobs=${FLOW_JOBS:-1}

rm -rf "$work"
mkdir -p "$work"
t0=$(date +%s)
echo "flow: wq_ctrl in $work ($jobs thread(s)), log in $work/flow.log"
# the flow's own make starts clean of a calling make's flags: under `make test` (make -j2) the jobserver
# and -j reached the stock flow, whose floorplan step then had no rule for 2_1_floorplan.sdc
# (docs/notes/flow-inherited-make-flags.md)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WQ_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES="$jobs" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "run.sh: the flow failed (see $work/flow.log)"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - t0 )) s"

sub=ihp-sg13g2/wq_ctrl/base
results=$work/results/$sub
reports=$work/reports/$sub
logs=$work/logs/$sub
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$f" ] || { echo "run.sh: missing $f"; exit 1; }
done

# worst slacks, one corner loaded at a time
declare -A lib=([slow]=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
                [fast]=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib)
setup=""; hold=""; antenna=""
for corner in slow fast; do
  rpt=$reports/wq_sta_$corner.rpt
  WQ_CORNER=$corner WQ_LIB=${lib[$corner]} WQ_ODB=$results/6_final.odb \
  WQ_SPEF=$results/6_final.spef WQ_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$rpt" 2>&1 || {
      tail -n 20 "$rpt"; echo "run.sh: timing at $corner failed (see $rpt)"; exit 1; }
  s=$(sed -n "s/^corner $corner setup_ws \(-\{0,1\}[0-9.][0-9.]*\)\$/\1/p" "$rpt")
  h=$(sed -n "s/^corner $corner hold_ws \(-\{0,1\}[0-9.][0-9.]*\)\$/\1/p" "$rpt")
  [ -n "$s" ] && [ -n "$h" ] || { echo "run.sh: no slack read from $rpt"; exit 1; }
  if grep -q -E "^\[(ERROR|WARNING) (STA|ORD|ODB)-|^Warning:" "$rpt"; then
    grep -E "^\[(ERROR|WARNING) (STA|ORD|ODB)-|^Warning:" "$rpt" | head
    echo "run.sh: the timing run at $corner warned (see $rpt)"; exit 1
  fi
  if [ "$corner" = slow ]; then
    antenna=$(sed -n 's/^antenna_nets \([0-9][0-9]*\)$/\1/p' "$rpt")
    [ -n "$antenna" ] || { echo "run.sh: no antenna count in $rpt"; exit 1; }
  fi
  echo "$corner corner: setup slack $s ns, hold slack $h ns"
  setup=$(printf '%s\n%s\n' "$setup" "$s" | sed '/^$/d' | sort -g | head -n 1)
  hold=$(printf '%s\n%s\n' "$hold" "$h" | sed '/^$/d' | sort -g | head -n 1)
done

# detailed routing's DRC count: its last "Number of violations" (the report lists each one)
drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc" ] || { echo "run.sh: no violation count in $logs/5_2_route.log"; exit 1; }
if [ -s "$reports/5_route_drc.rpt" ]; then
  listed=$(grep -c "violation type" "$reports/5_route_drc.rpt")
  [ "$listed" -gt "$drc" ] && drc=$listed
fi
echo "detailed routing: $drc DRC violations; antenna: $antenna violating nets"

# the routed netlist must still be the controller: the three Icarus benches on its cells'
# Liberty functions (tests/logic/run.sh gates)
SIGNOFF_DIR=$work/gates bash tests/logic/run.sh gates "$results/6_final.v" > "$work/gates.log" 2>&1 || {
  tail -n 20 "$work/gates.log"; echo "run.sh: the routed netlist fails the controller's benches"; exit 1; }
echo "routed netlist: $(grep -E '^(failures|unknown_outputs) = ' "$work/gates.log" | tr '\n' ' ')in the controller's benches"
echo "flow: $(( $(date +%s) - t0 )) s in all"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
