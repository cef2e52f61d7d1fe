#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export DURVEK_ROOT=$root
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# one thread, so that placement and routing repeat exactly from run to run
export NUM_CORES=1
export TMPDIR=/tmp

# stale results would let make skip steps
cd "$work"
rm -rf logs objects reports results

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    if [[ ! -f $file ]]; then
        echo "missing $file" >&2
        exit 1
    fi
done

# the router's last count, which must agree with its report
violations=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
if [[ -z $violations ]]; then
    echo "no violation count in $logs/5_2_route.log" >&2
    exit 1
fi
reported=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
if [[ $reported -ne $violations ]]; then
    echo "the router logged $violations violations and reported $reported" >&2
    exit 1
fi

echo "route_violations = $violations"

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIBERTY=$liberty \
        STA_SDC=$root/flow/constraint.sdc STA_REPORT=$work/sta_$corner.rpt \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || {
            tail -n 20 "sta_$corner.log"
            echo "timing at the $corner corner failed" >&2
            exit 1
        }
    slack=$(sed -n 's/^worst_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "sta_$corner.log")
    if [[ -z $slack ]]; then
        tail -n 20 "sta_$corner.log"
        echo "no slack at the $corner corner" >&2
        exit 1
    fi
    echo "slack_${corner}_ns = $slack"
done

# supply current, standby at three Liberty corners and active at the typical one
for run in standby:tt_025C_1v80:standby_logic_ua standby:ss_n40C_1v60:standby_logic_ss_ua \
           standby:ff_100C_1v95:standby_logic_ff_ua active:tt_025C_1v80:active_logic_ua; do
    IFS=: read -r mode corner figure <<< "$run"
    STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIBERTY=$lib/sky130_fd_sc_hd__$corner.lib \
        STA_SDC=$root/flow/constraint.sdc POWER_MODE=$mode POWER_REPORT=$work/power_${mode}_$corner.rpt \
        openroad -no_init -no_splash -exit "$root/flow/power.tcl" > "power_${mode}_$corner.log" 2>&1 || {
            tail -n 20 "power_${mode}_$corner.log"
            echo "power in $mode at $corner failed" >&2
            exit 1
        }
    watts=$(sed -n 's/^total_power_w = \([0-9][0-9.eE+-]*\)$/\1/p' "power_${mode}_$corner.log")
    if [[ -z $watts ]]; then
        tail -n 20 "power_${mode}_$corner.log"
        echo "no power in $mode at $corner" >&2
        exit 1
    fi
    volts=$(sed -n 's/.*_\([0-9]\)v\([0-9]*\)$/\1.\2/p' <<< "$corner")
    echo "$figure = $(awk -v watts="$watts" -v volts="$volts" 'BEGIN { printf "%.3f", watts / volts * 1e6 }')"
done
