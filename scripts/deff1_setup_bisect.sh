#!/usr/bin/env bash
# Bisects one DEFF_1 setup time on benches/deff1_setup.sp, one ngspice run per folder in build/bench/deff1_setup.
#   scripts/deff1_setup_bisect.sh [--fall]
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
deck=benches/deff1_setup.sp
netlist=build/extracted/DEFF_1.spice

# offsets in ps
reference=2000
lower=-300
upper=500
tolerance=0.5

direction=rise
d_rise=1
case "${1:-}" in
  "") ;;
  --fall) direction=fall d_rise=0 ;;
  *)
    echo "usage: scripts/deff1_setup_bisect.sh [--fall]" >&2
    exit 2
    ;;
esac
out=build/bench/deff1_setup/$direction

fail() {
  echo "deff1_setup: $*" >&2
  exit 1
}

# tools and inputs
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[ -f "$deck" ] || fail "$deck is missing"
[ -f "$netlist" ] || fail "$netlist is missing"
library=$(awk '$1 == ".lib" { print $2; exit }' "$deck")
[ -n "$library" ] && [ -f "$library" ] || fail "model library '$library' named in $deck is missing (make models writes it)"
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
vdd=$(sed -nE 's/^\.param vdd=([0-9.]+) *$/\1/p' "$deck")
[[ $vdd =~ ^$number$ ]] || fail "no numeric .param vdd in $deck"
for name in offset d_rise; do
  [ "$(grep -cE "^\.param $name=" "$deck")" -eq 1 ] || fail "$deck needs exactly one '.param $name=' line"
done

pushout=$(sed -nE 's/^pushout_pct *= *([0-9.]+) *$/\1/p' tech/characterisation.toml)
[[ $pushout =~ ^$number$ ]] || fail "no numeric pushout_pct in tech/characterisation.toml"

rm -rf "$out"
mkdir -p "$out"

# Runs one offset in its own folder and sets tcq_ns, q_end and settled. A missing tcq is allowed only when Q
# did not reach its new level, because ngspice then reports that measure as failed.
run() {
  local label=$1 offset=$2
  local folder=$out/$label
  mkdir -p "$folder"
  printf 'set num_threads=1\nset ng_nomodcheck\nset sourcepath = ( %s )\n' "$root" > "$folder/.spiceinit"
  sed -E -e "s/^\.param offset=.*/.param offset=${offset}p/" -e "s/^\.param d_rise=.*/.param d_rise=$d_rise/" \
    "$deck" > "$folder/deck.sp"

  # BSIM4 writes its parameter check into the working folder, so ngspice runs inside the run folder
  (cd "$folder" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$PWD ngspice -b deck.sp > out.txt 2> log.txt)
  local code=$?
  if [ $code -ne 0 ]; then
    tail -n 20 "$folder/log.txt" >&2
    fail "ngspice failed with status $code at $label, see $folder"
  fi
  if cat "$folder/out.txt" "$folder/log.txt" | grep -E '^(Error|ERROR)|Timestep too small|aborted' \
    | grep -qvE '^Error: measure +tcq '; then
    fail "ngspice reported an error at $label, see $folder"
  fi

  local lines
  lines=$(grep -cE "^q_end *= *$number *\$" "$folder/out.txt")
  [ "$lines" -eq 1 ] || fail "$folder/out.txt has $lines numeric q_end lines, wanted one"
  q_end=$(sed -nE "s/^q_end *= *($number) *\$/\1/p" "$folder/out.txt")
  if awk -v q="$q_end" -v v="$vdd" -v r="$d_rise" 'BEGIN { exit !(r ? q > 0.9 * v : q < 0.1 * v) }'; then
    settled=1
    lines=$(grep -cE "^tcq_ns *= *$number *\$" "$folder/out.txt")
    [ "$lines" -eq 1 ] || fail "$folder/out.txt has $lines numeric tcq_ns lines, wanted one"
    tcq_ns=$(sed -nE "s/^tcq_ns *= *($number) *\$/\1/p" "$folder/out.txt")
  else
    settled=0
    lines=$(grep -cE "^tcq_ns *= *($number|failed) *\$" "$folder/out.txt")
    [ "$lines" -eq 1 ] || fail "$folder/out.txt has $lines tcq_ns lines, wanted one"
    tcq_ns=$(sed -nE "s/^tcq_ns *= *($number|failed) *\$/\1/p" "$folder/out.txt")
  fi
}

# Q at its new level and clock-to-Q within the characterisation's push-out of the reference
passes() {
  [ "$settled" -eq 1 ] && awk -v t="$tcq_ns" -v ref="$tcq_ref" -v p="$pushout" 'BEGIN { exit !(t <= (1 + p / 100) * ref) }'
}

report() {
  local label=$1 offset=$2 verdict=$3
  printf '%-8s offset %12.6f ps  tcq %-12s ns  q_end %-13s V  %s\n' "$label" "$offset" "$tcq_ns" "$q_end" "$verdict"
}

# reference
run reference "$reference"
[ "$settled" -eq 1 ] || fail "Q did not reach its new level in the reference run"
tcq_ref=$tcq_ns
report reference "$reference" reference

# bounds
run lower "$lower"
if passes; then
  report lower "$lower" pass
  fail "the lower bound $lower ps passes, so the bounds do not bracket"
fi
report lower "$lower" fail
run upper "$upper"
if ! passes; then
  report upper "$upper" fail
  fail "the upper bound $upper ps fails, so the bounds do not bracket"
fi
report upper "$upper" pass

# fixed step count for a bracket under the tolerance
steps=$(awk -v w="$((upper - lower))" -v t="$tolerance" 'BEGIN { n = 0; while (w >= t) { w /= 2; n++ } print n }')

for ((step = 1; step <= steps; step++)); do
  middle=$(awk -v a="$lower" -v b="$upper" 'BEGIN { printf "%.6f", (a + b) / 2 }')
  label=$(printf 'step%02d' "$step")
  run "$label" "$middle"
  if passes; then
    upper=$middle
    report "$label" "$middle" pass
  else
    lower=$middle
    report "$label" "$middle" fail
  fi
done

echo "tcq_ref_ns = $tcq_ref"
awk -v u="$upper" 'BEGIN { printf "setup_ns = %.9f\n", u / 1000 }'
echo "steps = $steps"
