#!/bin/bash
# outputs left unknown after reset, on the RTL and on the flow's synthesised netlist (Icarus)
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:-build/reset}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# the stock flow's synthesis alone, in a work area of its own
export TMPDIR=/tmp/sqr.$$
mkdir -p "$TMPDIR"
trap 'rm -rf "$TMPDIR"' EXIT
rm -rf "$out/synth"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/synth" SELQUAD_ROOT="$root" \
    NUM_CORES=1 synth > "$out/synth.log" 2>&1 || { tail -20 "$out/synth.log"; exit 1; }
netlist=$out/synth/results/ihp-sg13g2/selquad_cal/base/1_2_yosys.v
grep -q 'sg13g2_lgcp_1' "$netlist" || { echo "no kit clock gate in $netlist"; exit 1; }

run() {
    local name=$1
    shift
    iverilog -g2012 -o "$out/$name.vvp" tb/selquad_reset_tb.sv "$@" 2> "$out/$name.compile.log" \
        || { cat "$out/$name.compile.log"; exit 1; }
    echo "$name:"
    vvp -n "$out/$name.vvp" | tee "$out/$name.log"
    grep -q '^unknown_outputs = [0-9]' "$out/$name.log"
    grep -q 'wrong values: 0$' "$out/$name.log" || { echo "$name: outputs at wrong known values"; exit 1; }
}

run rtl rtl/selquad_cal.sv
run netlist "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
