#!/usr/bin/env bash
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: flow/run.sh OUTPUT_FOLDER" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)

for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "OpenROAD-flow-scripts not found under FLOW_HOME" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "sky130A not found under PDK_ROOT" >&2; exit 1; }

flow_home=$(cd "$FLOW_HOME" && pwd -P)
out=$(realpath -m "$1")
case "$out/" in "$flow_home"/*) echo "the output folder must lie outside FLOW_HOME" >&2; exit 2 ;; esac
mkdir -p "$out"
cd "$root"

# every run starts from synthesis, so no stale result is read
rm -rf "$out"/{logs,objects,reports,results} "$out"/{flow,timing_slow,timing_fast,antenna}.log

# A parent make's -j reaches the flow's make through MAKEFLAGS and breaks its
# order, so the flow runs with none of the caller's make settings.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# synthesis to the final layout
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$out" NUM_CORES=2 > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "the flow failed, see $out/flow.log" >&2
  exit 1
fi

# one library corner loaded at a time, with the flow's own Liberty
results="$out/results/sky130hd/ldo_seq/base"
for corner in slow fast; do
  variable="${corner^^}_LIB_FILES"
  liberty=$(make --no-print-directory -s -f flow/config.mk --eval "print: ; @echo \$($variable)" print)
  [ -f "$liberty" ] || { echo "no Liberty file for the $corner corner: '$liberty'" >&2; exit 1; }
  FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc" FLOW_LIBERTY="$liberty" \
    openroad -no_init -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 ||
    { echo "timing at the $corner corner failed, see $out/timing_$corner.log" >&2; exit 1; }
done

FLOW_RESULTS="$results" openroad -no_init -exit "$root/flow/antenna.tcl" > "$out/antenna.log" 2>&1 ||
  { echo "the antenna check failed, see $out/antenna.log" >&2; exit 1; }

python3 -m measure.flow "$out"
