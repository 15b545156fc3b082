#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh    Icarus bench of wakeseq on RTL and routed gates
# ----------------------------------------------------------------------------
set -euo pipefail

out=${1:-build/logic}
gates=${2:-build/flow/results/ihp-sg13g2/wakeseq/base/6_final.v}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# Icarus refuses 'ifnone' with an edge-sensitive path in the kit's cell
# models, so a copy without those zero-delay paths is simulated.
sed '/^[[:space:]]*ifnone[[:space:]]*$/{N;d;}' "$cells/sg13g2_stdcell.v" >"$out/sg13g2_stdcell_icarus.v"

test -s "$gates" || { echo "logic_bench: no gate netlist $gates" >&2; exit 1; }

iverilog -g2012 -o "$out/tb_rtl.vvp" tb/wakeseq_tb.sv rtl/wakeseq.sv
iverilog -g2012 -o "$out/tb_gates.vvp" tb/wakeseq_tb.sv "$gates" \
  "$out/sg13g2_stdcell_icarus.v" "$cells/sg13g2_udp.v"

vvp -n "$out/tb_rtl.vvp" >"$out/rtl.log"
vvp -n "$out/tb_gates.vvp" >"$out/gates.log"

total=0
for run in rtl gates; do
  count=$(grep -E '^failures = [0-9]+$' "$out/$run.log" | tail -n 1 | awk '{print $3}')
  if [ -z "$count" ]; then
    echo "logic_bench: the $run run printed no failure count" >&2
    exit 1
  fi
  echo "failures_$run = $count"
  total=$((total + count))
done
echo "failures = $total"
