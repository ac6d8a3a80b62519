#!/usr/bin/env bash
# Runs a bench deck at one corner of the specification into build/bench: scripts/corner_run.sh DECK CORNER.
# A corner deck sets .lib, vdd and .temp and includes DECK; ngspice's output goes to
# build/bench/NAME_CORNER.txt and its errors to NAME_CORNER.log. The exit status is ngspice's, or 1 where
# either file holds an error line.
set -uo pipefail

fail() {
  echo "corner_run: $*" >&2
  exit 1
}

[ $# -eq 2 ] || fail "usage: scripts/corner_run.sh DECK CORNER"
deck=$1
corner=$2
[ -f "$deck" ] || fail "deck $deck is missing"
deck=$(realpath "$deck")
cd "$(dirname "$0")/.."
root=$PWD
limits=signoff/ritile.limits.toml
library=$root/build/models/sky130.lib.spice
out=build/bench
name=$(basename "$deck" .sp)

command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[ -f "$library" ] || fail "no model library at $library (make models writes it)"
[ -f "$limits" ] || fail "$limits is missing"

# the corner's process, supply and temperature from the specification's limits
read -r process vdd temp < <(awk -v want="$corner" '
  /^\[\[corner\]\]/ { inside = 1; name = ""; next }
  /^\[/ { inside = 0 }
  inside && $1 == "name" { gsub(/"/, "", $3); name = $3 }
  inside && name == want && $1 == "process" { gsub(/"/, "", $3); process = $3 }
  inside && name == want && $1 == "vdd" { vdd = $3 }
  inside && name == want && $1 == "temp" { temp = $3 }
  END { if (process != "" && vdd != "" && temp != "") print process, vdd, temp }' "$limits")
[ -n "${temp:-}" ] || fail "$limits has no corner $corner with process, vdd and temp"

# An own startup file keeps a personal .spiceinit out of the run, holds it to one
# thread and lets the deck's build/ includes resolve from the repository root.
mkdir -p "$out"
init=$out/${name}_init
mkdir -p "$init"
printf 'set num_threads=1\nset ng_nomodcheck\nset sourcepath = ( %s )\n' "$root" > "$init/.spiceinit"

top=$out/${name}_$corner.sp
text=$out/${name}_$corner.txt
log=$out/${name}_$corner.log
printf '* %s at %s, %s V, %s C\n.lib %s %s\n.param vdd=%s\n.temp %s\n.include %s\n.end\n' \
  "$name" "$corner" "$vdd" "$temp" "$library" "$process" "$vdd" "$temp" "$deck" > "$top"

echo "corner $corner $vdd V $temp C" > "$text"
start=$SECONDS
# BSIM4 writes its parameter check into the working folder, so ngspice runs inside build/bench
(cd "$out" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$root/$init ngspice -b "${name}_$corner.sp") >> "$text" 2> "$log"
code=$?
echo "run_s = $((SECONDS - start))" >> "$text"
if [ $code -ne 0 ] || grep -qE '^(Error|ERROR)' "$text" "$log"; then
  echo "corner_run: ngspice failed on $name at $corner with status $code, see $text and $log" >&2
  grep -hE '^(Error|ERROR)' "$text" "$log" | head -n 5 >&2
  tail -n 5 "$log" >&2
  exit 1
fi
exit 0
