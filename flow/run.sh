#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# worst setup and hold path of each corner, in the final report's own session
cat > corner_slack.tcl <<'TCL'
# written by flow/run.sh
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    puts $report [format "%s %s %.4f %s %s" $corner $check [get_property $path slack] \
      [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
  }
}
close $report
TCL

# yosys' abc can hang under a long TMPDIR, so the tools get a short one of their own, which
# also holds the runtime folder of the gui that saves the flow's images
tmp=$(mktemp -d /tmp/imasar_flow.XXXXXX)
trap 'rm -rf "$tmp"' EXIT
trap 'exit 143' INT TERM

TMPDIR=$tmp XDG_RUNTIME_DIR=$tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" NUM_CORES=2 finish
