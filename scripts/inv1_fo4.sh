#!/usr/bin/env bash
# Runs the INV_1 grid-point delay deck into build/bench and checks both result lines.
set -uo pipefail
cd "$(dirname "$0")/.."
deck=benches/inv1_fo4.sp
library=/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
out=build/bench
text=$out/inv1_fo4.txt
log=$out/inv1_fo4.log

if ! command -v ngspice > /dev/null; then
  echo "inv1_fo4: ngspice is not on PATH" >&2
  exit 1
fi
for file in "$library" build/extracted/INV_1.spice; do
  if [ ! -f "$file" ]; then
    echo "inv1_fo4: $file is missing" >&2
    exit 1
  fi
done

# An own startup file keeps a personal .spiceinit out of the run and holds it to one thread.
init=$out/inv1_fo4_init
mkdir -p "$init"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$init/.spiceinit"

OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$init ngspice -b "$deck" > "$text" 2> "$log"
code=$?
if [ $code -ne 0 ] || grep -qE '^(Error|ERROR)' "$text" "$log"; then
  echo "inv1_fo4: ngspice failed with status $code, see $text and $log" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

# each result exactly once, as a number
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
status=0
for name in tpd_fall_ns tpd_rise_ns; do
  count=$(grep -cE "^$name +=  *$number *\$" "$text")
  if [ "$count" -ne 1 ]; then
    echo "inv1_fo4: $text has $count numeric $name lines, wanted one" >&2
    status=1
  fi
done
grep -E '^tpd_(fall|rise)_ns ' "$text"
exit $status
