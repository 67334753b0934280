#!/bin/bash
# Maps daybreak_ctrl onto sg13g2_stdcell for the power-down leakage figure; the routed flow comes later.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/synth"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
mkdir -p "$out"
export TMPDIR=/tmp

yosys -q -l "$out/yosys.log" -p "
read_slang $root/rtl/daybreak_ctrl.sv
synth -top daybreak_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
write_verilog -noattr $out/daybreak_ctrl.v
"
test -s "$out/daybreak_ctrl.v"
echo "$out/daybreak_ctrl.v"
