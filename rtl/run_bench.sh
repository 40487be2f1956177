#!/usr/bin/env bash
# Trim logic bench in Icarus: the search, the production tester and the amplifier model
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
log=$out/chala_trim_tb.log

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "run_bench: $tool is not installed" >&2
    exit 1
  fi
done

# The logic carries no timescale of its own, so it comes last and takes the
# testbench's 1ns/1ps.
if ! iverilog -g2012 -Wall -Wno-timescale -s chala_trim_tb -o "$out/chala_trim_tb.vvp" \
    rtl/tb/chala_trim_tb.sv rtl/tb/chala_tester.sv model/chala_model.sv rtl/chala_trim.sv; then
  echo "run_bench: compilation failed" >&2
  exit 1
fi

if ! vvp -n "$out/chala_trim_tb.vvp" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "run_bench: simulation failed, see $log" >&2
  exit 1
fi

# each figure exactly once, as a whole number
status=0
for name in failures unknown_outputs; do
  found=$(grep -c "^$name\b" "$log" || true)
  value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$found" -ne 1 ] || [ -z "$value" ]; then
    echo "run_bench: expected one line '$name = N' in $log, found $found" >&2
    status=1
  fi
done
[ $status -eq 0 ] || exit 1

grep -v -E '^(failures|unknown_outputs) = |\$finish called' "$log"
grep -E '^(failures|unknown_outputs) = ' "$log"
