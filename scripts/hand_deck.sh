#!/usr/bin/env bash
# Runs a deck written by hand (benches/NAME.sp) on an extracted cell into build/bench, and checks that each
# named result is printed exactly once, as a number.
#   scripts/hand_deck.sh NAME CELL RESULT...
set -uo pipefail
cd "$(dirname "$0")/.."
if [ $# -lt 3 ]; then
  echo "usage: scripts/hand_deck.sh NAME CELL RESULT..." >&2
  exit 2
fi
name=$1
cell=$2
shift 2
deck=benches/$name.sp
out=build/bench
text=$out/$name.txt
log=$out/$name.log

if ! command -v ngspice > /dev/null; then
  echo "$name: ngspice is not on PATH" >&2
  exit 1
fi
if [ ! -f "$deck" ]; then
  echo "$name: $deck is missing" >&2
  exit 1
fi
# the files that the deck itself reads: its model library and the cell's extracted netlist
library=$(awk '$1 == ".lib" { print $2; exit }' "$deck")
if ! grep -qx "\.include build/extracted/$cell\.spice" "$deck"; then
  echo "$name: $deck does not include build/extracted/$cell.spice" >&2
  exit 1
fi
for file in "$library" "build/extracted/$cell.spice"; do
  if [ -z "$file" ] || [ ! -f "$file" ]; then
    echo "$name: ${file:-the model library named by a .lib line} is missing" >&2
    exit 1
  fi
done

# An own startup file keeps a personal .spiceinit out of the run and holds it to one thread.
init=$out/${name}_init
mkdir -p "$init"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$init/.spiceinit"

OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$init ngspice -b "$deck" > "$text" 2> "$log"
code=$?
if [ $code -ne 0 ] || grep -qE '^(Error|ERROR)' "$text" "$log"; then
  echo "$name: ngspice failed with status $code, see $text and $log" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
status=0
for result in "$@"; do
  count=$(grep -cE "^$result *= *$number *\$" "$text")
  if [ "$count" -ne 1 ]; then
    echo "$name: $text has $count numeric $result lines, wanted one" >&2
    status=1
  fi
done
for result in "$@"; do
  grep -E "^$result *=" "$text"
done
exit $status
