#!/usr/bin/env bash
# runs every unit test; a test that prints no closing line counts as failed
set -u
cd "$(dirname "$0")/.."

suites=(
  "model|build/model/test_model tests/cases build/model/test_runs"
  "rtl|bash tests/rtl/run_rtl_test.sh"
  "channel|python3 tests/test_channel.py"
  "lane script|python3 tests/test_lane_script.py"
  "mismatch|python3 tests/test_mismatch.py"
  "blocks|python3 tests/test_blocks.py"
  "calibration|python3 tests/test_calibration.py"
  "signal load|python3 tests/test_signal_load.py"
  "comparator levels|python3 tests/test_comparator_levels.py"
  "loads|python3 tests/test_loads.py"
  "ngspice jobs|python3 tests/test_ngspice_jobs.py"
  "detector|python3 tests/test_detector.py"
  "wire table|python3 tests/test_wire_table.py"
  "junctions|python3 tests/test_junctions.py"
  "ctle benches|python3 tests/test_ctle_benches.py"
  "block posts|python3 tests/test_block_posts.py"
)

passed=0
failed=0
for entry in "${suites[@]}"; do
  name=${entry%%|*}
  command=${entry#*|}
  output=$($command 2>&1)
  status=$?
  printf '%s\n' "$output"
  line=$(printf '%s\n' "$output" | grep -E '^[a-z ]+: [0-9]+ passed, [0-9]+ failed$' | tail -n 1)
  if [ -z "$line" ]; then
    echo "# $name: no closing line, counted as one failure"
    failed=$((failed + 1))
    continue
  fi
  counts=$(printf '%s\n' "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed/\1 \2/')
  passed=$((passed + ${counts% *}))
  failed=$((failed + ${counts#* }))
  if [ "$status" -ne 0 ] && [ "${counts#* }" -eq 0 ]; then
    echo "# $name: exit $status with no failed case, counted as one failure"
    failed=$((failed + 1))
  fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
