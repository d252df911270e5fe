#!/bin/sh
set -e

# RESET TEST
iverilog -g2012 -Wall -o "$SIGNOFF_DIR/logic_reset.vvp" benches/logic_reset.sv rtl/dcm_ctrl.sv
vvp -n "$SIGNOFF_DIR/logic_reset.vvp"

# LOOP BENCH
iverilog -g2012 -Wall -o "$SIGNOFF_DIR/logic_bench.vvp" -c model/sources.f benches/logic_bench.sv
vvp -n "$SIGNOFF_DIR/logic_bench.vvp" +params=tests/cases/model_typical.txt
