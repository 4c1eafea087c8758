#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
results=$work/results/ihp-sg13g2/dulfuse_seq/base
logs=$work/logs/ihp-sg13g2/dulfuse_seq/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS

# ORFS
# Two threads, as CI shares its cores with ngspice runs.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > flow.log 2>&1; then
    echo "ORFS failed, see $work/flow.log and $work/logs" >&2
    exit 1
fi

# TIMING
# Each corner alone, on the routed layout and its extracted parasitics.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS=$results LIBERTY=$liberty SDC=$root/flow/constraint.sdc REPORT=$work/timing_$corner.rpt \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 ||
        { echo "timing at $corner failed, see $work/timing_$corner.log" >&2; exit 1; }
done

# FIGURES
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
read_figure() {
    local value
    value=$(sed -nE "s/^$1 ($number)\$/\1/p" "$2" | tail -1)
    [[ $value =~ ^$number$ ]] || { echo "no $1 in $2" >&2; exit 1; }
    echo "$value"
}
worst() { printf '%s\n' "$@" | sort -g | head -1; }

# The last pass of the detailed router, after any antenna repair
sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\./violations \1/p' "$logs/5_2_route.log" > route.txt
violations=$(read_figure violations route.txt)

setup_slow=$(read_figure setup timing_slow.log)
setup_fast=$(read_figure setup timing_fast.log)
hold_slow=$(read_figure hold timing_slow.log)
hold_fast=$(read_figure hold timing_fast.log)
area=$(read_figure area timing_slow.log)
cells=$(read_figure cells timing_slow.log)

tee figures.txt <<END
route_violations = $violations
setup_slack_ns = $(worst "$setup_slow" "$setup_fast")
hold_slack_ns = $(worst "$hold_slow" "$hold_fast")
area_um2 = $area
cells = $cells
END
echo "flow took $((SECONDS - start)) s" >&2
