#!/usr/bin/env bash
# Prints one numeric result of a deck that scripts/hand_deck.sh has run, and fails unless it is there once.
#   scripts/hand_value.sh NAME RESULT
set -uo pipefail
cd "$(dirname "$0")/.."
if [ $# -ne 2 ]; then
  echo "usage: scripts/hand_value.sh NAME RESULT" >&2
  exit 2
fi
text=build/bench/$1.txt
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
values=$(sed -nE "s/^$2 *= *($number) *\$/\1/p" "$text" 2> /dev/null)
if [ "$(printf '%s' "$values" | grep -c .)" -ne 1 ]; then
  echo "hand_value: $text has no single numeric $2 line" >&2
  exit 1
fi
echo "$values"
