#!/usr/bin/env bash
# Praxel logic through the stock ORFS flow, then timed at slow and fast
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
export TMPDIR=/tmp

# a fresh run, since the stock flow does not track config.mk or the SDC
rm -rf "$work"
mkdir -p "$work/sta"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; exit 1; }

results=$work/results/ihp-sg13g2/praxel_logic/base
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS=$results LIBERTY=$liberty SDC=$root/flow/praxel_logic.sdc \
        openroad -no_init -no_splash -threads 2 -exit flow/sta.tcl \
        > "$work/sta/$corner.rpt" 2>&1 || { tail -20 "$work/sta/$corner.rpt" >&2; exit 1; }
done

python3 scripts/flow_figures.py "$work"
