#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd, then timing at each Liberty corner
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/selftest/base
reports=$work/reports/sky130hd/selftest/base
logs=$work/logs/sky130hd/selftest/base
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME is not set" >&2; exit 1; }
[ -d "$liberty" ] || { echo "error: no sky130_fd_sc_hd Liberty under PDK_ROOT" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs with a long TMPDIR
started=$(date +%s)
export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; echo "error: the flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow finished in $(( $(date +%s) - started )) s"

for file in 6_final.odb 6_final.spef; do
  [ -f "$results/$file" ] || { echo "error: $results/$file is missing" >&2; exit 1; }
done
[ -f "$reports/5_route_drc.rpt" ] || { echo "error: no routing DRC report" >&2; exit 1; }

# One corner a session, so that no corner's latency mixes with the other's
setup=""
hold=""
antennas=0
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/timing_$corner.log
  RESULTS=$results LIBERTY_FILE=$lib PROJECT_ROOT=$root \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/report.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; echo "error: timing at $corner failed" >&2; exit 1; }

  corner_setup=$(sed -nE 's/^setup_slack = (-?[0-9.eE+-]+)$/\1/p' "$log")
  corner_hold=$(sed -nE 's/^hold_slack = (-?[0-9.eE+-]+)$/\1/p' "$log")
  corner_antennas=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$log")
  if [ -z "$corner_setup" ] || [ -z "$corner_hold" ] || [ -z "$corner_antennas" ]; then
    echo "error: unparsed timing or antenna figures in $log" >&2
    exit 1
  fi
  echo "$corner corner: setup $corner_setup ns, hold $corner_hold ns, antenna nets $corner_antennas"

  setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
  hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
  antennas=$(( antennas > corner_antennas ? antennas : corner_antennas ))
done

# Routing DRC: the router's report is empty when clean, so its own count must agree
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_metric=$(sed -nE 's/.*"detailedroute__route__drc_errors": ([0-9]+).*/\1/p' "$logs/5_2_route.json")
[ -n "$drc_metric" ] || { echo "error: no DRC count in $logs/5_2_route.json" >&2; exit 1; }
drc=$(( drc > drc_metric ? drc : drc_metric ))

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + antennas ))"
