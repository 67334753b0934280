#!/bin/bash
# Build the d_cosim shared object of daybreak_ctrl with ngspice vlnggen.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/cosim"
so="$out/daybreak_cosim.so"

# vlnggen names the library after the first .v file and works in the current directory.
# A stale inputs.h or object directory from an earlier failure breaks it, so start clean.
mkdir -p "$out"
cd "$out"
rm -rf daybreak_cosim_obj_dir daybreak_cosim.so inputs.h outputs.h inouts.h

ngspice vlnggen -- --top-module daybreak_cosim -Wall \
    "$root/rtl/daybreak_cosim.v" "$root/rtl/daybreak_ctrl.sv" > vlnggen.log 2>&1 || true

# vlnggen quits with status 0 even when Verilator or g++ fails, so judge by the library.
if [ ! -s "$so" ] || grep -q -E '%Error|error:' vlnggen.log; then
    cat vlnggen.log >&2
    echo "build_cosim: no $so" >&2
    exit 1
fi

echo "$so"
