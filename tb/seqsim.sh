#!/usr/bin/env bash
# Sequencer testbench in Icarus Verilog and Verilator, failures summed over both
set -euo pipefail

work=${SIGNOFF_DIR:-build/seqsim}
sources=(rtl/selftest.sv model/dipvane_model.sv tb/seqsim_part.sv tb/seqsim_tb.sv)
cases=9

for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
for source in "${sources[@]}"; do
  [ -f "$source" ] || { echo "error: $source is missing" >&2; exit 1; }
done
mkdir -p "$work"

# Icarus
iverilog -g2012 -s seqsim_tb -o "$work/seqsim.vvp" "${sources[@]}"
vvp -n "$work/seqsim.vvp" > "$work/icarus.log"

# Verilator, registers starting at random values from a fixed seed
verilator --binary --timing -j 2 -Wno-fatal -Wno-ZERODLY --timescale 1ns/1ps \
  --x-assign unique --x-initial unique --top-module seqsim_tb \
  --Mdir "$work/verilator" -o seqsim "${sources[@]}" > "$work/verilator_build.log" 2>&1 \
  || { cat "$work/verilator_build.log" >&2; exit 1; }
"$work/verilator/seqsim" +verilator+seed+1 +verilator+rand+reset+2 > "$work/verilator.log"

# A log without every case line and its failures line fails
total=0
for simulator in icarus verilator; do
  log="$work/$simulator.log"
  count=$(grep -cE '^[a-z_]+ +(PASS|MISS)$' "$log" || true)
  failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$log")
  if [ "$count" -ne "$cases" ] || [ -z "$failures" ]; then
    echo "error: $simulator printed $count of $cases cases and failures '${failures}'" >&2
    exit 1
  fi
  grep -E '^[a-z_]+ +(PASS|MISS)$' "$log" | sed "s/^/$simulator /"
  total=$((total + failures))
done

echo "failures = $total"
