#!/bin/bash
# usage: flow.sh, or flow.sh --figures SLACK_REPORT ROUTE_JSON to read the figures of a finished run
set -euo pipefail

# worst slack of each check over its path groups, at each corner and over both
slack_figures() {
    awk '
        NF != 3 || $3 !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ { garbled = 1; exit }
        {
            key = $1 "_slack_" $2
            if (!(key in worst) || $3 + 0 < worst[key]) worst[key] = $3 + 0
        }
        END {
            if (garbled || NR == 0) exit 1
            split("setup hold", checks, " ")
            split("slow fast", corners, " ")
            for (i = 1; i <= 2; i++) {
                overall = ""
                for (j = 1; j <= 2; j++) {
                    key = checks[i] "_slack_" corners[j]
                    if (!(key in worst)) exit 1
                    printf "%s_ns = %.4f\n", key, worst[key]
                    if (overall == "" || worst[key] < overall) overall = worst[key]
                }
                printf "%s_slack_ns = %.4f\n", checks[i], overall
            }
        }' "$1" || { echo "garbled or incomplete slack report $1" >&2; return 1; }
}

# detailed-route violations after the last iteration
route_figures() {
    python3 - "$1" <<'PY'
import json, sys
try:
    count = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
except (OSError, ValueError) as error:
    sys.exit(f"unreadable route metrics {sys.argv[1]}: {error}")
if type(count) is not int or count < 0:
    sys.exit(f"no detailed-route violation count in {sys.argv[1]}")
print(f"route_violations = {count}")
PY
}

# printed only when both are whole
figures() {
    local slack route
    slack=$(slack_figures "$1") || return 1
    route=$(route_figures "$2") || return 1
    printf '%s\n%s\n' "$slack" "$route"
}

if [[ ${1:-} == --figures ]]; then
    [[ $# -eq 3 ]] || { echo "usage: flow.sh --figures SLACK_REPORT ROUTE_JSON" >&2; exit 2; }
    figures "$2" "$3" || exit 1
    exit 0
fi

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/flow
design=ihp-sg13g2/cadet_sequencer/base
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# runs in the final report's own session, once the routed SPEF is read and the SDC with its derate is loaded
cat > corner_slack.tcl <<'TCL'
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
            puts $report "$check $corner [get_property $path slack]"
        }
    }
}
close $report
TCL

# make runs from the work folder so that nothing lands in the installed flow
export CADET_ROOT=$root
/usr/bin/time -f "%U %S %e" -o time.txt \
    make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/benches/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" finish > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; echo "flow failed, log in $work/flow.log" >&2; exit 1; }

slack=reports/$design/6_corner_slack.rpt
route=logs/$design/5_2_route.json
for file in "$slack" "$route" "results/$design/6_final.odb" "results/$design/6_final.spef"; do
    [[ -s $file ]] || { echo "missing $work/$file" >&2; exit 1; }
done
figures "$slack" "$route" || exit 1

read -r user kernel wall < time.txt
awk -v user="$user" -v kernel="$kernel" -v wall="$wall" 'BEGIN { printf "cpu_s = %.1f\nwall_s = %.1f\n", user + kernel, wall }'
