#!/usr/bin/env bash
# chala_trim through the OpenROAD flow scripts, slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools and inputs
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
for file in rtl/chala_trim.sv flow/config.mk flow/chala_trim.sdc flow/corners.tcl flow/figures.py; do
  [ -f "$file" ] || fail "missing $file"
done

# Fresh copy of the inputs in the work folder
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/src" "$work/orfs"
mkdir -p "$work/src/rtl" "$work/src/flow" "$work/orfs"
cp rtl/chala_trim.sv "$work/src/rtl/"
cp flow/config.mk flow/chala_trim.sdc flow/corners.tcl "$work/src/flow/"

# Yosys's abc can hang where TERM is unset or dumb and TMPDIR is a long path.
export TMPDIR=/tmp
export TERM=xterm

# Flow, up to the final report
start=$(date +%s)
if ! (cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$work/src/flow/config.mk" WORK_HOME="$work/orfs" \
      FLOW_VARIANT=base NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
  tail -n 15 "$work/flow.log" >&2
  fail "the flow stopped before its final report (see $work/flow.log)"
fi
echo "flow: $(( $(date +%s) - start )) s wall time on 2 cores" >&2

# Figures
python3 flow/figures.py \
  "$work/orfs/logs/sky130hd/chala_trim/base" \
  "$work/orfs/reports/sky130hd/chala_trim/base"
