#!/bin/bash
# Icarus reset test of the logic; prints unknown_outputs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"
iverilog -g2012 -s reset_test -o "$out/reset_test.vvp" "$root"/rtl/*.sv "$root/tb/reset_test.sv"
vvp -n "$out/reset_test.vvp" | tee "$out/reset_test.log"
grep -q "^unknown_outputs = [0-9]*$" "$out/reset_test.log"
