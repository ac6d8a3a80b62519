#!/usr/bin/env bash
# Runs one build step, on the listed cores only if given, and adds its wall time and core count to
# build/bench.txt: scripts/timed.sh [--cores LIST] LABEL COMMAND...
set -uo pipefail

fail() {
  echo "timed: $*" >&2
  exit 1
}

pin=()
if [ "${1:-}" = "--cores" ]; then
  [ $# -ge 2 ] || fail "--cores takes a core list such as 0,1"
  command -v taskset > /dev/null || fail "taskset is not on PATH (Debian package util-linux), so the step cannot be held to cores $2"
  pin=(taskset -c "$2")
  shift 2
fi
[ $# -ge 2 ] || fail "usage: scripts/timed.sh [--cores LIST] LABEL COMMAND..."
label=$1
shift

# nproc counts only the cores that the step may use
cores=$("${pin[@]}" nproc) || fail "cannot run on cores ${pin[2]:-}"

mkdir -p build
start=$(date +%s.%N)
"${pin[@]}" "$@"
status=$?
end=$(date +%s.%N)
line=$(awk -v a="$start" -v b="$end" -v l="$label" -v c="$cores" 'BEGIN { printf "step %-24s %8.1f s %3d cores", l, b - a, c }')
echo "$line"
echo "$line" >> build/bench.txt
exit $status
