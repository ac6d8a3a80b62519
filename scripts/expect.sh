#!/usr/bin/env bash
# Runs a bench on a case of known outcome and fails unless the bench passes or fails as it should and prints
# what it should: scripts/expect.sh pass|fail [--line TEXT] [--says TEXT] [--not TEXT]... -- COMMAND...
set -uo pipefail

fail() {
  echo "expect: $*" >&2
  exit 1
}

[ $# -ge 1 ] || fail "usage: scripts/expect.sh pass|fail [--line TEXT] [--says TEXT] [--not TEXT]... -- COMMAND..."
outcome=$1
shift
case $outcome in
  pass | fail) ;;
  *) fail "the outcome must be pass or fail, not '$outcome'" ;;
esac

# --line is a whole line of the output, --says and --not a part of one
lines=()
says=()
absent=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  [ $# -ge 2 ] || fail "$1 takes a text"
  case $1 in
    --line) lines+=("$2") ;;
    --says) says+=("$2") ;;
    --not) absent+=("$2") ;;
    *) fail "unknown option $1" ;;
  esac
  shift 2
done
[ "${1:-}" = "--" ] && [ $# -ge 2 ] || fail "no command after --"
shift

echo "expect: $*, which must $outcome"
output=$("$@" 2>&1)
status=$?
[ -z "$output" ] || printf '%s\n' "$output" | sed 's/^/  | /'

wrong=0
if [ "$outcome" = pass ] && [ $status -ne 0 ]; then
  echo "expect: $* failed with status $status" >&2
  wrong=1
fi
if [ "$outcome" = fail ] && [ $status -eq 0 ]; then
  echo "expect: $* passed" >&2
  wrong=1
fi
for text in "${lines[@]}"; do
  grep -qxF -- "$text" <<< "$output" || { echo "expect: $* printed no line '$text'" >&2; wrong=1; }
done
for text in "${says[@]}"; do
  grep -qF -- "$text" <<< "$output" || { echo "expect: $* did not say '$text'" >&2; wrong=1; }
done
for text in "${absent[@]}"; do
  if grep -qF -- "$text" <<< "$output"; then
    echo "expect: $* said '$text'" >&2
    wrong=1
  fi
done
[ $wrong -eq 0 ] && echo "expect: $* ${outcome}ed as it should"
exit $wrong
