#!/bin/sh
# sh tests/rtl/run_reset_test.sh [--self-test]
set -u

cd "$(dirname "$0")/../.." || exit 2

build=build/reset_test

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null 2>&1; then
    echo "reset: $tool not found" >&2
    exit 2
  fi
done

mkdir -p "$build" || exit 2

# run_case NAME SOURCES... leaves the two figures in $unknown and $checked
run_case() {
  name=$1
  shift
  rm -f "$build/$name.vvp" "$build/$name.log"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/$name.vvp" -s reset_test "$@" \
       tests/rtl/reset_test.sv > "$build/$name.compile.log" 2>&1; then
    cat "$build/$name.compile.log" >&2
    echo "reset: $name does not compile" >&2
    return 2
  fi
  if ! vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
    cat "$build/$name.log" >&2
    echo "reset: $name did not run" >&2
    return 2
  fi
  unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$build/$name.log")
  checked=$(sed -n 's/^outputs_checked = \([0-9][0-9]*\)$/\1/p' "$build/$name.log")
  if [ -z "$unknown" ] || [ -z "$checked" ]; then
    cat "$build/$name.log" >&2
    echo "reset: $name printed no figures" >&2
    return 2
  fi
}

# The case design leaves one output bit without reset. It is unknown in reset and at the first
# check after release, before its clock has run, so the check must find exactly two.
run_case unreset_output tests/cases/reset_unreset_output.sv || exit 2
if [ "$unknown" != 2 ] || [ "$checked" != 128232 ]; then
  echo "reset: the check found $unknown unknown of $checked in the case with one unreset output (expected 2 of 128232)" >&2
  exit 1
fi
if [ "${1:-}" = "--self-test" ]; then
  echo "reset: self-test found $unknown unknown of $checked, as expected"
  exit 0
fi

run_case rx_logic $(sed 's/#.*//' rtl/files.f) || exit 2
cat "$build/rx_logic.log" | grep -v '^reset_test.sv\|\$finish'

# CPU of this shell and its children, from the second line of times, which must run in this shell
times > "$build/times.txt"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "cpu_seconds = %.1f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2]
}' "$build/times.txt"
