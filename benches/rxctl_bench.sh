#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/rxctl_bench}
rtl=$root/rtl/rxctl.sv
model=$root/model/quirnel_rx.sv
params=$root/tests/cases/model_ideal_900.params
mkdir -p "$work"

for file in "$rtl" "$model" "$params"; do
  [ -f "$file" ] || { echo "rxctl_bench: missing $file" >&2; exit 1; }
done

iverilog -g2012 -o "$work/rxctl_tb.vvp" -s rxctl_tb "$root/benches/rxctl_tb.sv" "$rtl" "$model"

# Figures count only from a run that reached its end.
status=0
vvp -n "$work/rxctl_tb.vvp" +quirnel_params="$params" > "$work/rxctl_tb.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || [ "$(tail -n 1 "$work/rxctl_tb.log")" != "rxctl_tb complete" ]; then
  cat "$work/rxctl_tb.log" >&2
  echo "rxctl_bench: the testbench did not finish (exit $status)" >&2
  exit 1
fi
cat "$work/rxctl_tb.log"
