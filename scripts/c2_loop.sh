#!/usr/bin/env bash
# Runs a C2_1 loop deck at tt and ss into build/bench and tells whether PD oscillates: scripts/c2_loop.sh [DECK].
set -uo pipefail

fail() {
  echo "c2_loop: $*" >&2
  exit 1
}

deck=${1:-$(dirname "$0")/../benches/c2_loop.sp}
[ -f "$deck" ] || fail "deck $deck is missing"
deck=$(realpath "$deck")
cd "$(dirname "$0")/.."
root=$PWD
library=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
out=build/bench
name=$(basename "$deck" .sp)

# A loop with fewer rising PD edges than this in the deck's late window is latched.
min_edges=10

command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[ -f "$library" ] || fail "no model library at $library"
mkdir -p "$out"

# An own startup file keeps a personal .spiceinit out of the run, holds it to one
# thread and lets the deck's build/ includes resolve from the repository root.
init=$out/${name}_init
mkdir -p "$init"
printf 'set num_threads=1\nset sourcepath = ( %s )\n' "$root" > "$init/.spiceinit"

number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'

# the value of a `name = value` line that occurs exactly once
value() {
  local lines
  lines=$(grep -E "^$1 = " "$2")
  [ -n "$lines" ] && [ "$(echo "$lines" | wc -l)" -eq 1 ] || return 1
  echo "${lines#"$1 = "}"
}

status=0
for corner in tt ss; do
  case $corner in
    tt) vdd=1.8 temp=25 ;;
    ss) vdd=1.6 temp=100 ;;
  esac
  top=$out/${name}_$corner.sp
  text=$out/${name}_$corner.txt
  log=$out/${name}_$corner.log
  printf '* %s at %s, %s V, %s C\n.lib %s %s\n.param vdd=%s\n.temp %s\n.include %s\n.end\n' \
    "$name" "$corner" "$vdd" "$temp" "$library" "$corner" "$vdd" "$temp" "$deck" > "$top"

  echo "corner $corner $vdd V $temp C" > "$text"
  start=$SECONDS
  # BSIM4 writes its parameter check into the working folder, so ngspice runs inside build/bench
  (cd "$out" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$root/$init ngspice -b "${name}_$corner.sp") >> "$text" 2> "$log"
  code=$?
  echo "run_s = $((SECONDS - start))" >> "$text"
  if [ $code -ne 0 ] || grep -qE '^(Error|ERROR)' "$text" "$log"; then
    echo "c2_loop: ngspice failed at $corner with status $code, see $text and $log" >&2
    grep -hE '^(Error|ERROR)' "$text" "$log" | head -n 5 >&2
    tail -n 5 "$log" >&2
    status=1
    continue
  fi

  # edge count first, because a latched loop has no period
  if ! edges=$(value pd_edges "$text") || ! [[ $edges =~ ^[0-9]+$ ]]; then
    echo "c2_loop: $text has no single whole-number pd_edges line" >&2
    status=1
    continue
  fi
  if [ "$edges" -lt "$min_edges" ]; then
    echo "loop $corner: latched"
    echo "c2_loop: $corner has $edges rising PD edges in the late window, at least $min_edges wanted" >&2
    status=1
    continue
  fi

  complete=1
  for key in t0_ns t_high_ns t_low_ns; do
    if ! found=$(value $key "$text") || ! [[ $found =~ ^$number$ ]]; then
      echo "c2_loop: $text has no single numeric $key line" >&2
      complete=0
    fi
  done
  if [ $complete -eq 0 ]; then
    status=1
    continue
  fi
  echo "loop $corner: oscillates, T0 = $(value t0_ns "$text") ns"
done
exit $status
