#!/usr/bin/env bash
# saver_seq through the stock ORFS flow on sky130hd, slow and fast corners, 5% derate.
# Prints setup_slack_ns, hold_slack_ns (worst over both corners) and route_violations.
#
#   bash scripts/flow_seq.sh [DIR]                       run the flow in DIR (default $SIGNOFF_DIR)
#   bash scripts/flow_seq.sh --read FINISH_RPT ROUTE_LOG DRC_RPT    read reports only
#
# Exit 2, with no figure printed, when the flow fails or a report is missing or unparsed.
set -u -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd -P)

die() {
    echo "flow_seq.sh: $*" >&2
    exit 2
}

# slack FILE SECTION: the one slack line of a report_checks section of 6_finish.rpt
slack() {
    awk -v sec="$2" '
        /^=+$/ { on = 0; next }
        $0 == sec { on = 1; seen = 1; next }
        on && /slack \((MET|VIOLATED)\)$/ { n++; v = $1 }
        END {
            if (!seen || n != 1 || v !~ /^-?[0-9]+\.[0-9]+$/) exit 1
            print v
        }' "$1"
}

# read_reports FINISH_RPT ROUTE_LOG DRC_RPT
read_reports() {
    local rpt=$1 log=$2 drc=$3 setup hold nlog nrpt
    for f in "$rpt" "$log" "$drc"; do
        [ -f "$f" ] && [ -r "$f" ] || die "missing report $f"
    done
    setup=$(slack "$rpt" "finish report_checks -path_delay max") ||
        die "no setup slack in $rpt"
    hold=$(slack "$rpt" "finish report_checks -path_delay min") ||
        die "no hold slack in $rpt"
    # Count of the last iteration before detailed routing completed
    nlog=$(awk '
        /^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$/ { n = $NF; sub(/\.$/, "", n) }
        /^\[INFO DRT-0198\] Complete detail routing\.$/ { if (n == "") exit 1; last = n }
        END { if (last == "") exit 1; print last }' "$log") ||
        die "no completed detailed routing with a violation count in $log"
    # The DRC report gives each violation left in three lines (type, sources, box); it
    # must agree with the log.
    nrpt=$(grep -c '^[[:space:]]*violation type: ' "$drc")
    [ "$(grep -c '^[[:space:]]*srcs:' "$drc")" -eq "$nrpt" ] &&
        [ "$(grep -c '^[[:space:]]*bbox = (.*) on Layer ' "$drc")" -eq "$nrpt" ] &&
        [ "$(grep -c '[^[:space:]]' "$drc")" -eq $((3 * nrpt)) ] ||
        die "unparsed DRC report $drc"
    [ "$nrpt" -eq "$nlog" ] || die "$log counts $nlog violations, $drc lists $nrpt"
    echo "setup_slack_ns = $setup"
    echo "hold_slack_ns = $hold"
    echo "route_violations = $nlog"
}

if [ "${1:-}" = "--read" ]; then
    [ $# -eq 4 ] || die "usage: flow_seq.sh --read FINISH_RPT ROUTE_LOG DRC_RPT"
    read_reports "$2" "$3" "$4"
    exit 0
fi

[ $# -le 1 ] || die "usage: flow_seq.sh [DIR]"
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || die "no work folder: give DIR or set SIGNOFF_DIR"
work=$(realpath -m "$work") || die "bad work folder"
case "$work/" in
"$root"/*)
    git -C "$root" check-ignore -q "$work" ||
        die "$work lies in the repository's tracked tree; use build/ or a folder outside"
    ;;
esac
mkdir -p "$work" || die "cannot make $work"

for tool in make yosys openroad klayout timeout; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME has no ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"

# Netlist from scripts/synth_seq.tcl, brought up to date with the RTL
(cd "$root" && TMPDIR=/tmp make -s -f Makefile.seq build/saver_seq.v) >"$work/synth.log" 2>&1 ||
    { tail -n 20 "$work/synth.log" >&2; die "synthesis failed"; }

# Clear the flow's folders first: ORFS makes only what is out of date, so old reports
# would otherwise survive a failed step.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

start=$(date +%s)
(
    cd "$FLOW_HOME" &&
        TMPDIR=/tmp TERM=xterm NUM_CORES=2 timeout 3600 make \
            DESIGN_CONFIG="$root/flow/saver_seq/config.mk" \
            WORK_HOME="$work" SEQ_NETLIST="$root/build/saver_seq.v"
) >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; die "flow failed, see $work/flow.log"; }
echo "flow: $(($(date +%s) - start)) s in $work" >&2

base=sky130hd/saver_seq/base
[ -s "$work/results/$base/6_final.gds" ] || die "no 6_final.gds"
sed -n 's/^Design area /flow: design area /p' "$work/logs/$base/6_report.log" >&2
read_reports "$work/reports/$base/6_finish.rpt" "$work/logs/$base/5_2_route.log" \
    "$work/reports/$base/5_route_drc.rpt"
