#!/usr/bin/env bash
# Runs a loop deck at tt and ss into build/bench and tells whether PD oscillates: scripts/c2_loop.sh [DECK].
set -uo pipefail

fail() {
  echo "c2_loop: $*" >&2
  exit 1
}

deck=${1:-$(dirname "$0")/../benches/c2_loop.sp}
[ -f "$deck" ] || fail "deck $deck is missing"
deck=$(realpath "$deck")
cd "$(dirname "$0")/.."
out=build/bench
name=$(basename "$deck" .sp)

# A loop with fewer rising PD edges than this in the deck's late window is latched.
min_edges=10

# the value of a `name = value` line that occurs exactly once
value() {
  local lines
  lines=$(grep -E "^$1 = " "$2")
  [ -n "$lines" ] && [ "$(echo "$lines" | wc -l)" -eq 1 ] || return 1
  echo "${lines#"$1 = "}"
}

number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'

# both corners at once, one ngspice thread each
corners="tt ss"
declare -A runs
for corner in $corners; do
  scripts/corner_run.sh "$deck" "$corner" &
  runs[$corner]=$!
done

status=0
for corner in $corners; do
  text=$out/${name}_$corner.txt
  if ! wait "${runs[$corner]}"; then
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

  # the two half periods make up the period
  t0=$(value t0_ns "$text")
  high=$(value t_high_ns "$text")
  low=$(value t_low_ns "$text")
  if ! awk -v t0="$t0" -v high="$high" -v low="$low" \
    'BEGIN { gap = high + low - t0; exit !(t0 > 0 && high > 0 && low > 0 && gap < 1e-3 * t0 && -gap < 1e-3 * t0) }'; then
    echo "c2_loop: $text has half periods of $high and $low ns, which do not make up T0 = $t0 ns" >&2
    status=1
    continue
  fi
  echo "loop $corner: oscillates, T0 = $t0 ns"
done
exit $status
