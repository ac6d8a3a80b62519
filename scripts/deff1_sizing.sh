#!/usr/bin/env bash
# Runs the DEFF_1 sizing bench at tt and ss into build/bench, checks every result line, and fails unless
# DEFF_1 captures at both edges at both corners.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
library=$root/build/models/sky130.lib.spice
out=build/bench

if ! command -v ngspice > /dev/null; then
  echo "deff1_sizing: ngspice is not on PATH" >&2
  exit 1
fi
if [ ! -f "$library" ]; then
  echo "deff1_sizing: no model library at $library (make models writes it)" >&2
  exit 1
fi
mkdir -p "$out"

# An own startup file keeps a personal .spiceinit out of the run and holds it to one thread.
init=$out/deff1_sizing_init
mkdir -p "$init"
printf 'set num_threads=1\nset ng_nomodcheck\n' > "$init/.spiceinit"

number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
expected=("supply $number V")
for edge in rise fall; do
  expected+=("capture $edge (pass|fail)" "window $edge $number ps")
  for dir in rise fall; do
    expected+=("tcq $edge D_$dir $number ps" "setup $edge D_$dir $number ps" "hold $edge D_$dir $number ps")
  done
done
for n in $(seq 1 13); do
  expected+=("width MN$n $number um" "width MP$n $number um")
done

status=0
for corner in tt ss; do
  case $corner in
    tt) vdd=1.8 temp=25 ;;
    ss) vdd=1.6 temp=100 ;;
  esac
  deck=$out/deff1_sizing_$corner.sp
  text=$out/deff1_sizing_$corner.txt
  log=$out/deff1_sizing_$corner.log
  printf '* DEFF_1 sizing at %s, %s V, %s C\n.lib %s %s\n.param vdd=%s\n.temp %s\n.include %s\n.end\n' \
    "$corner" "$vdd" "$temp" "$library" "$corner" "$vdd" "$temp" "$root/benches/deff1_sizing.sp" > "$deck"

  echo "corner $corner $vdd V $temp C" > "$text"
  start=$SECONDS
  # BSIM4 writes its parameter check into the working folder, so ngspice runs inside build/bench
  (cd "$out" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$root/$init ngspice -b "deff1_sizing_$corner.sp") >> "$text" 2> "$log"
  code=$?
  echo "deff1_sizing: $corner took $((SECONDS - start)) s"
  if [ $code -ne 0 ]; then
    echo "deff1_sizing: ngspice failed at $corner with status $code, see $log" >&2
    tail -n 20 "$log" >&2
    status=1
    continue
  fi

  # every result line exactly once
  for pattern in "${expected[@]}"; do
    count=$(grep -cE "^${pattern}\$" "$text")
    if [ "$count" -ne 1 ]; then
      echo "deff1_sizing: $corner has $count lines matching '$pattern', wanted one" >&2
      status=1
    fi
  done

  # capture at both edges, after a positive clock-to-Q
  for edge in rise fall; do
    if ! grep -qx "capture $edge pass" "$text"; then
      echo "deff1_sizing: $corner does not capture at the $edge edge" >&2
      status=1
    fi
  done
  if ! awk -v corner="$corner" '$1 == "tcq" && !($4 > 0) {
      print "deff1_sizing: " corner " has a clock-to-Q that is not positive: " $0 > "/dev/stderr"; bad = 1 }
    END { exit bad }' "$text"; then
    status=1
  fi
  grep -E '^(capture|tcq|setup|hold|window) ' "$text"
done
exit $status
