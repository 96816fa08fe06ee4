#!/usr/bin/env bash
# clkgen's self-checking bench against its reference model, then the reset test
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed"; exit 1; }
done

iverilog -g2012 -Wall -o "$out/clkgen_tb" -s clkgen_tb verilog/clkgen.sv verilog/tb/clkgen_ref.sv verilog/tb/clkgen_tb.sv
iverilog -g2012 -Wall -o "$out/clkgen_reset_tb" -s clkgen_reset_tb verilog/clkgen.sv verilog/tb/clkgen_reset_tb.sv

vvp -n "$out/clkgen_tb" +seed=1 > "$out/bench.log"
vvp -n "$out/clkgen_reset_tb" > "$out/reset.log"
cat "$out/bench.log" "$out/reset.log"

# a run that printed no result has not run
checks=$(sed -n 's/^bench: \([0-9][0-9]*\) checks$/\1/p' "$out/bench.log")
grep -Eq '^failures = [0-9]+$' "$out/bench.log" || { echo "error: no failures line from the bench"; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset.log" || { echo "error: no unknown_outputs line from the reset test"; exit 1; }
[ "${checks:-0}" -ge 100000 ] || { echo "error: the bench made ${checks:-no} checks"; exit 1; }
