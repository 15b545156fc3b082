#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    OpenROAD flow of wakeseq, RTL to routed SPICE netlist
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
threads=${FLOW_THREADS:-2}
work=build/flow
results=$work/results/ihp-sg13g2/wakeseq/base
netlist=build/netlist/wakeseq.spice

# Every run starts empty, because the flow's own make rules do not follow
# changes of config.mk or of the hook scripts.
rm -rf "$work"
mkdir -p "$work" "$(dirname "$netlist")"

# ---------------------------------------------------------------- flow
# The flow's Makefile breaks under parallel jobs, so the jobs of a calling
# make are not handed down.
unset MAKEFLAGS MFLAGS MAKELEVEL
TIMEFORMAT="%R %U %S"
if ! { time make -j1 --no-print-directory -C "$FLOW_HOME" \
         DESIGN_CONFIG="$PWD/flow/wakeseq/config.mk" \
         WORK_HOME="$PWD/$work" NUM_CORES="$threads" >"$work/flow.log" 2>&1; } 2>"$work/time.txt"; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
test -s "$results/6_final.odb" || { echo "flow: no $results/6_final.odb" >&2; exit 1; }

# ---------------------------------------------------------------- netlist
rm -f "$netlist"
FLOW_ODB=$results/6_final.odb FLOW_CDL=$work/wakeseq.cdl FLOW_SPEF=$work/wakeseq.spef FLOW_SPICE=$netlist \
  openroad -no_init -exit -threads 1 flow/flow_netlist.tcl >"$work/netlist.log" 2>&1 || {
  tail -n 20 "$work/netlist.log" >&2
  echo "flow: writing $netlist failed" >&2
  exit 1
}
test -s "$netlist" || { echo "flow: no $netlist" >&2; exit 1; }

# ---------------------------------------------------------------- run time
read -r wall user system <"$work/time.txt"
awk -v wall="$wall" -v user="$user" -v sys="$system" -v threads="$threads" 'BEGIN {
  printf "flow: wall %.0f s, CPU %.0f s, %d threads\n", wall, user + sys, threads
}' | tee "$work/run_time.txt"
