#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/ihp-sg13g2/ventap_seq/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc can hang when TMPDIR is long
export TMPDIR=/tmp
export VENTAP_ROOT="$root"
export FLOW_RESULTS="$results"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 > make.log 2>&1; then
    tail -n 30 make.log >&2
    echo "flow: the OpenROAD flow failed" >&2
    exit 1
fi

# one Liberty corner a session, on the flow's own extraction
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! FLOW_LIBERTY=$liberty openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" \
            > "timing_$corner.log" 2>&1; then
        tail -n 30 "timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

if ! openroad -exit -no_init -threads 1 "$root/flow/route_checks.tcl" > route_checks.log 2>&1; then
    tail -n 30 route_checks.log >&2
    echo "flow: the routing checks failed" >&2
    exit 1
fi

cd "$root"
python3 -m benches.flow_post "$work"
