#!/bin/bash
# usage: flow/run.sh OUTPUT_DIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTPUT_DIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" \
  FLOW_VARIANT=base finish > "$out/flow.log" 2>&1 || {
  tail -n 40 "$out/flow.log" >&2
  exit 1
}

# timing and rule counts at each library corner, and power at the typical one
export FLOW_RESULTS="$out/results/ihp-sg13g2/pll_ctrl/base"
libraries="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for corner in slow fast typ; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  CHECK_CORNER=$corner CHECK_LIB="$libraries/$lib" openroad -no_init -no_splash -exit -threads "$NUM_CORES" \
    "$here/final_checks.tcl" > "$out/final_$corner.log" 2>&1 || {
    tail -n 40 "$out/final_$corner.log" >&2
    exit 1
  }
done
