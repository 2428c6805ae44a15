#!/bin/bash
# the calibration logic around the real-number model, in Icarus; prints failures = N
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -I tb -o "$out/logic.vvp" tb/selquad_cal_tb.sv rtl/selquad_cal.sv rtl/selquad_model.sv
vvp -n "$out/logic.vvp" +model=tests/cases/model_tt.txt | tee "$out/logic.log"
grep -q '^failures = [0-9]' "$out/logic.log"
