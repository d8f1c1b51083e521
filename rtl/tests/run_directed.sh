#!/bin/sh
# runs every directed testbench and fails on a failed check, a missing result line or a tool error
set -u
here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

run() {
  name=$1
  shift
  if ! iverilog -g2012 -o "$work/$name.vvp" "$here/$name.sv" "$@"; then
    echo "$name: compilation failed"
    status=1
    return
  fi
  if ! timeout 600 vvp -n "$work/$name.vvp" > "$work/$name.log"; then
    cat "$work/$name.log"
    echo "$name: simulation failed"
    status=1
    return
  fi
  grep -v '\$finish called' "$work/$name.log"
  result=$(sed -n "s/^$name pass = \([0-9][0-9]*\) fail = \([0-9][0-9]*\)$/\1 \2/p" "$work/$name.log")
  if [ -z "$result" ]; then
    echo "$name: no result line"
    status=1
    return
  fi
  set -- $result
  if [ "$1" -eq 0 ] || [ "$2" -ne 0 ]; then
    status=1
  fi
}

run drift_tracker_test "$rtl/drift_tracker.sv"
run lock_detector_test "$rtl/lock_detector.sv"
run frequency_monitor_test "$rtl/frequency_monitor.sv" "$rtl/sync2.sv" "$rtl/reset_sync.sv"
run logic_test "$rtl"/*.sv

exit $status
