#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/ccii_trim/base
reports=$work/reports/sky130hd/ccii_trim/base
logs=$work/logs/sky130hd/ccii_trim/base
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }

# stock flow, from clean results
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta"
mkdir -p "$work/sta"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, log in $work/flow.log" >&2
    exit 1
fi

# sign-off timing, one library at a time
# the flow repairs at the cold ends, and the hot libraries at the same supplies are timed too
corners=(
    slow_cold="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
    slow_hot="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
    fast_cold="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
    fast_hot="$lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
)
sta_logs=()
for entry in "${corners[@]}"; do
    corner=${entry%%=*}
    log=$work/sta/$corner.log
    if ! FLOW_LIB=${entry#*=} FLOW_RESULTS=$results FLOW_SDC=$root/flow/ccii_trim.sdc \
            openroad -no_init -threads 1 -exit flow/sta.tcl > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "flow: timing at $corner failed, log in $log" >&2
        exit 1
    fi
    sta_logs+=("$corner=$log")
done

python3 -m ccii.flow --drc "$reports/5_route_drc.rpt" --antenna "$reports/drt_antennas.log" \
    --metrics "$logs/5_2_route.json" --sta "${sta_logs[@]}"
