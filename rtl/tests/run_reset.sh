#!/bin/sh
# fails unless the reset test compiles, runs and reports no unknown output
set -u
here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/reset.vvp" "$here/reset_test.sv" "$rtl"/*.sv; then
  echo "reset_test: compilation failed"
  exit 1
fi
if ! vvp -n "$work/reset.vvp" > "$work/log"; then
  cat "$work/log"
  echo "reset_test: simulation failed"
  exit 1
fi
cat "$work/log"

unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/log")
if [ -z "$unknowns" ]; then
  echo "reset_test: no result line"
  exit 1
fi
[ "$unknowns" -eq 0 ]
