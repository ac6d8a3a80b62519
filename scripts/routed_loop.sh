#!/usr/bin/env bash
# The routed block's own loop: streams build/block/final.def flat with its net names, extracts it with
# Magic as signoff extracts a cell, simulates the loop at tt and ss (it must oscillate) and prints the
# capacitance of MUL+ bar and MUL- bar. Run from anywhere: scripts/routed_loop.sh
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "routed_loop: $*" >&2
  exit 1
}

# the benches read build/block/loop, so another folder serves only to test the script's refusals
block=${RITILE_BLOCK_DIR:-build/block}
out=$block/loop
lef_dir=${RITILE_LEF_DIR:-lef}
python=${PYTHON_EXE:-/opt/eda/bin/python3}
magicrc=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hs
top=ritile_block

# tools and inputs
for tool in magic ngspice; do
  command -v $tool > /dev/null || fail "$tool is not on PATH"
done
[ -x "$python" ] || fail "PYTHON_EXE ($python) is not an executable"
[ -f "$magicrc" ] || fail "no Magic start-up file at $magicrc"
[ -s $block/final.def ] || fail "$block/final.def is missing; run make block"
for file in lef/sky130_fd_sc_hs.tlef sky130hs.lyt; do
  [ -s "$platform/$file" ] || fail "the sky130hs platform has no $file under $platform"
done
cells=$(for lef in "$lef_dir"/*.lef; do basename "$lef" .lef; done | grep -v '^ritile_site$' | tr '\n' ' ')
[ -n "$cells" ] || fail "$lef_dir holds no cell LEF"

# flat stream with one label a net
rm -rf "$out"
mkdir -p "$out"
lefs=(--lef "$platform/lef/sky130_fd_sc_hs.tlef" --lef "$lef_dir/ritile_site.lef")
for cell in $cells; do
  lefs+=(--lef "$lef_dir/$cell.lef")
done
if ! "$python" scripts/stream_block.py --def $block/final.def --tech "$platform/sky130hs.lyt" "${lefs[@]}" \
  --gds build/gds --out $out/$top.gds --label-nets --flatten > $out/stream.log 2>&1; then
  cat $out/stream.log >&2
  fail "the labelled stream failed, see $out/stream.log"
fi
grep "^net labels:" $out/stream.log

# extraction
if ! RITILE_GDS=$out/$top.gds RITILE_CELL=$top RITILE_SPICE=$out/$top.spice \
  magic -dnull -noconsole -rcfile "$magicrc" scripts/extract_block.tcl > $out/extract.log 2>&1; then
  tail -n 20 $out/extract.log >&2
  fail "Magic's extraction failed, see $out/extract.log"
fi
for net in VDD VSS in_p in_n pd mul_p mul_n mul_p_bar mul_n_bar; do
  grep -qE "^X.* $net( |$)" $out/$top.spice || fail "the extracted block has no device on net $net"
done
echo "extracted: $(grep -c '^X' $out/$top.spice) devices and $(grep -c '^C' $out/$top.spice) capacitors in $out/$top.spice"

# the loop must oscillate at both corners
status=0
scripts/c2_loop.sh benches/routed_loop.sp || status=1

# loads on the two MUL bar nets, with PD held low and high
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
for corner in tt ss; do
  if ! scripts/corner_run.sh benches/routed_loads.sp $corner; then
    status=1
    continue
  fi
  text=build/bench/routed_loads_$corner.txt
  line="loads $corner:"
  for level in 0 1; do
    for net in p n; do
      key=c_mul_${net}_bar_ff_pd$level
      found=$(grep -E "^$key = " "$text" || true)
      value=${found#"$key = "}
      if [ "$(echo "$found" | grep -c .)" -ne 1 ] || ! [[ $value =~ ^$number$ ]] || ! awk -v v="$value" 'BEGIN { exit !(v > 0) }'; then
        echo "routed_loop: $text has no single positive $key line" >&2
        status=1
        continue 3
      fi
      line="$line $(printf 'mul_%s_bar %.2f fF' $net "$value")"
    done
    line="$line with PD $([ $level = 0 ] && echo low || echo high);"
  done
  echo "${line%;}"
done
exit $status
