#!/bin/sh
# ----------------------------------------------------------------------------
# flow.sh   sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
logs=$work/logs/sky130hd/selkie_seq/base
results=$work/results/sky130hd/selkie_seq/base
typical_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# Results of an earlier run are removed first, so a failed step can never
# leave old figures to be read.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/make.log" 2>&1 \
    || fail "flow failed, see $work/make.log"

for corner in slow fast; do
    grep -q "^read_liberty -corner $corner " "$logs/6_report.log" \
        || fail "corner $corner was not read, see $logs/6_report.log"
done

# ----------------------------------------------------------------------------
# Power at the typical corner
# ----------------------------------------------------------------------------
# Activity is set on every register output and propagated through the logic.
# count[k] toggles 2^-k times per clock, and each enable and sync rises and
# falls once in the frame of 32 clocks. rst_n is held high and the clock
# toggles twice per period.
cat > "$work/power.tcl" <<EOF
read_liberty $typical_lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set_power_activity -input_ports rst_n -activity 0
set counters 0
set others   0
foreach pin [all_registers -output_pins] {
    if {[regexp {^count\[(\d)\]} [get_full_name \$pin] -> bit]} {
        set_power_activity -pins \$pin -activity [expr {pow(2, -\$bit)}]
        incr counters
    } else {
        set_power_activity -pins \$pin -activity [expr {2.0 / 32}]
        incr others
    }
}
if {\$counters != 5 || \$others != 5} {
    error "expected 5 counter and 5 output registers, found \$counters and \$others"
}

report_power
puts "total_power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"
EOF
openroad -no_init -exit "$work/power.tcl" > "$work/power.log" 2>&1 \
    || fail "power run failed, see $work/power.log"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 - "$logs" "$work/power.log" <<'EOF'
import json
import re
import sys

logs, power_log = sys.argv[1:3]
report = json.load(open(f"{logs}/6_report.json"))
route = json.load(open(f"{logs}/5_2_route.json"))
power = re.search(r"^total_power_w (\S+)$", open(power_log).read(), re.M)
if power is None:
    sys.exit("flow.sh: no total power in " + power_log)

figures = {
    "setup_slack_ns":   float(report["finish__timing__setup__ws"]),
    "hold_slack_ns":    float(report["finish__timing__hold__ws"]),
    "route_violations": int(route["detailedroute__route__drc_errors"]),
    "power_uw":         float(power.group(1)) * 1e6,
}
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
EOF
