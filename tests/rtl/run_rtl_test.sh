#!/bin/sh
# sh tests/rtl/run_rtl_test.sh [+dump]
set -u

cd "$(dirname "$0")/../.." || exit 2

build=build/rtl_test
log=$build/test_rx_logic.log

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null 2>&1; then
    echo "rtl: $tool not found" >&2
    exit 2
  fi
done

mkdir -p "$build" || exit 2
rm -f "$build/test_rx_logic.vvp" "$log"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/test_rx_logic.vvp" -s test_rx_logic \
     -f rtl/files.f tests/rtl/test_rx_logic.sv; then
  echo "rtl: compile failed" >&2
  exit 2
fi

vvp -n "$build/test_rx_logic.vvp" "$@" > "$log" 2>&1
status=$?
cat "$log"

summary=$(grep -E '^rtl: [0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
if [ -z "$summary" ]; then
  echo "rtl: no closing line" >&2
  exit 1
fi
if [ "$status" -ne 0 ] || ! echo "$summary" | grep -q ' 0 failed$'; then
  exit 1
fi
exit 0
