#!/usr/bin/env bash
# Decimator testbenches in Icarus

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/decimator
mkdir -p "$work"
cd "$root"

# Write the reference vectors
python3 tests/decimator/reference.py --out "$work"

# Compile both benches
iverilog -g2012 -Wall -Wno-timescale -o "$work/self_check.vvp" rtl/sinc3_decimator.sv tests/decimator/sinc3_decimator_tb.sv
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" rtl/sinc3_decimator.sv tests/decimator/sinc3_decimator_reset_tb.sv

# Run them, keeping each log
vvp -n "$work/self_check.vvp" +vectors="$work" | tee "$work/self_check.log"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

# A bench that stopped before its figure has failed
grep -q '^failures = [0-9]*$' "$work/self_check.log" || { echo "decimator: self-check printed no figure" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9]*$' "$work/reset.log" || { echo "decimator: reset test printed no figure" >&2; exit 1; }
