#!/usr/bin/env bash
# Command bench `rtl`: compiles the trim search with its RTL bench in Icarus and runs it; the
# bench prints `checks = N` and `failures = N`. Works in $SIGNOFF_DIR (build/rtl by hand).
set -euo pipefail
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb.vvp" rtl/astartrim_sar.sv benches/rtl/tb_astartrim_sar.sv
vvp -n "$out/tb.vvp" > "$out/tb.log"
cat "$out/tb.log"
grep -q '^failures = ' "$out/tb.log"
