#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq_bench}
mkdir -p "$out"
cd "$root"

iverilog -g2012 -o "$out/cvc_sequencer_tb.vvp" benches/cvc_sequencer_tb.sv rtl/cvc_sequencer.sv

# vvp's exit status alone does not show that the stimulus ran to its end, so the log must close with the marker.
status=0
vvp -n "$out/cvc_sequencer_tb.vvp" > "$out/seq_bench.log" 2>&1 || status=$?
cat "$out/seq_bench.log"
if [ "$status" -ne 0 ]; then
  echo "seq_bench: vvp stopped with status $status" >&2
  exit 1
fi
if ! grep -qx "bench complete" "$out/seq_bench.log"; then
  echo "seq_bench: the testbench did not reach its end" >&2
  exit 1
fi
for figure in failures unknown_outputs; do
  if [ "$(grep -cE "^$figure = [0-9]+$" "$out/seq_bench.log")" -ne 1 ]; then
    echo "seq_bench: no single line for $figure" >&2
    exit 1
  fi
done
