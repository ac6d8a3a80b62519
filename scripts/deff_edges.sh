#!/usr/bin/env bash
# Runs the deff_edges bench at tt on a DEFF_1 netlist: scripts/deff_edges.sh [NETLIST].
set -uo pipefail

fail() {
  echo "deff_edges: $*" >&2
  exit 1
}

netlist=${1:-$(dirname "$0")/../build/extracted/DEFF_1.spice}
[ -f "$netlist" ] || fail "netlist $netlist is missing"
netlist=$(realpath "$netlist")
cd "$(dirname "$0")/.."
root=$PWD
bench=$root/benches/deff_edges.sp
library=$root/build/models/sky130.lib.spice

command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[ -f "$bench" ] || fail "bench $bench is missing"
[ -f "$library" ] || fail "no model library at $library (make models writes it)"

# one folder for each netlist, so that runs on different cells can go side by side
name=deff_edges_$(basename "$netlist" .spice)
out=build/bench/$name
mkdir -p "$out"
printf 'set num_threads=1\nset ng_nomodcheck\n' > "$out/.spiceinit"
printf '* deff_edges on %s at tt, 1.8 V, 25 C\n.param vdd=1.8\n.lib %s tt\n.temp 25\n.include %s\n.include %s\n.end\n' \
  "$netlist" "$library" "$netlist" "$bench" > "$out/run.sp"

# BSIM4 writes its parameter check into the working folder, so ngspice runs inside the run's folder
(cd "$out" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$root/$out ngspice -b run.sp) > "$out/run.txt" 2> "$out/run.log"
code=$?
if [ $code -ne 0 ] || grep -qE '^(Error|ERROR)' "$out/run.txt" "$out/run.log"; then
  grep -hE '^(Error|ERROR)' "$out/run.txt" "$out/run.log" | head -n 5 >&2
  tail -n 5 "$out/run.log" >&2
  fail "ngspice failed with status $code, see $out/run.txt and $out/run.log"
fi

number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
lines=$(grep -E "^edges_captured *= *$number *\$" "$out/run.txt")
[ -n "$lines" ] && [ "$(echo "$lines" | wc -l)" -eq 1 ] || fail "$out/run.txt has no single numeric edges_captured line"
printf 'edges_captured = %g\n' "$(echo "$lines" | sed -E 's/^edges_captured *= *//; s/ *$//')"
