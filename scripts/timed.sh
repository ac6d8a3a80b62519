#!/usr/bin/env bash
# Runs one build step, prints its wall time and adds it to build/bench.txt.
set -uo pipefail
label=$1
shift
mkdir -p build
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
line=$(awk -v a="$start" -v b="$end" -v l="$label" 'BEGIN { printf "step %-24s %8.1f s", l, b - a }')
echo "$line"
echo "$line" >> build/bench.txt
exit $status
