#!/bin/bash
# Sequencer through the stock ORFS flow, timed one corner at a time: seq_flow.sh WORK_DIR
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
kit=$PDK_ROOT/sky130A
results=$work/results/sky130hd/okavi_seq/okavi
reports=$work/reports/sky130hd/okavi_seq/okavi

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# Flow
# Its log goes to a file, because every "name = number" line on stdout counts as a figure.
for target in finish drc; do
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
            FLOW_VARIANT=okavi "$target" > "$work/flow_$target.log" 2>&1; then
        tail -n 20 "$work/flow_$target.log" >&2
        fail "make $target stopped (log in $work/flow_$target.log)"
    fi
done

# Timing, one session per corner with its own Liberty and extraction rules
mkdir -p "$work/timing"
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) liberty=sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
        fast) liberty=sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
    esac
    result=$work/timing/$corner.txt
    rm -f "$result"
    if ! SEQ_LIB=$kit/libs.ref/sky130_fd_sc_hd/lib/$liberty \
            SEQ_RCX=$kit/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre \
            SEQ_ODB=$results/6_final.odb SEQ_SDC=$flow_dir/okavi_seq.sdc \
            SEQ_SPEF=$work/timing/$corner.spef SEQ_RESULT=$result \
            openroad -no_splash -exit -threads 1 "$flow_dir/seq_timing.tcl" \
            > "$work/timing/$corner.log" 2>&1; then
        tail -n 20 "$work/timing/$corner.log" >&2
        fail "timing at the $corner corner stopped (log in $work/timing/$corner.log)"
    fi
    read -r corner_setup corner_hold < "$result" || fail "no slack in $result"
    echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b ? a : b) }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b ? a : b) }')
done

# Detailed-route violations
# The router writes an empty report when clean and none when it did not run.
route_report=$reports/5_route_drc.rpt
[ -f "$route_report" ] || fail "no detailed-route report $route_report"
route=$(grep -c "^[[:space:]]*violation type:" "$route_report" || true)
if [ "$route" -eq 0 ] && grep -q '[^[:space:]]' "$route_report"; then
    fail "unread lines in $route_report"
fi

# KLayout DRC of the final GDS
drc=$(python3 - "$reports/6_drc.lyrdb" <<'EOF'
import sys
import xml.etree.ElementTree as tree

root = tree.parse(sys.argv[1]).getroot()
items = root.find("items")
if root.tag != "report-database" or items is None:
    sys.exit(f"{sys.argv[1]}: not a KLayout report database")
print(len(items.findall("item")))
EOF
) || fail "can't read the DRC report"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $route"
echo "drc_violations = $drc"
