#!/usr/bin/env bash
# Places, routes and streams the ritile block: scripts/block.sh [NETLIST], from the repository root.
set -euo pipefail

netlist=${1:-flow/block.v}
lef_dir=${RITILE_LEF_DIR:-lef}
python=${PYTHON_EXE:-/opt/eda/bin/python3}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/sky130hs
out=${RITILE_BLOCK_DIR:-build/block}

fail() {
  echo "block: $*" >&2
  exit 1
}

# every cell of the library, from its LEF
cells=$(for lef in "$lef_dir"/*.lef; do basename "$lef" .lef; done | grep -v '^ritile_site$' | tr '\n' ' ')

# tools and inputs
command -v openroad > /dev/null || fail "openroad is not on PATH"
command -v klayout > /dev/null || fail "klayout is not on PATH"
[ -x "$python" ] || fail "PYTHON_EXE ($python) is not an executable"
"$python" -c "import klayout.db" 2> /dev/null || fail "$python cannot import klayout.db"
[ -d "$flow_home" ] || fail "FLOW_HOME ($flow_home) is not a folder"
for file in lef/sky130_fd_sc_hs.tlef make_tracks.tcl setRC.tcl pdn.tcl fastroute.tcl sky130hs.lyt; do
  [ -f "$platform/$file" ] || fail "the sky130hs platform has no $file under $platform"
done
[ -f flow/pnr.tcl ] || fail "run from the repository root"
[ -f "$netlist" ] || fail "netlist $netlist is missing"
for cell in $cells ritile_site; do
  [ -f "$lef_dir/$cell.lef" ] || fail "$lef_dir/$cell.lef is missing"
done
for cell in $cells; do
  [ -f "build/gds/$cell.gds" ] || fail "build/gds/$cell.gds is missing; run make layouts"
done

# The router sees only the LEF and the stream takes the GDS, so both must come from one build. A
# committed LEF older than build/gds would route onto pins that the layout no longer has.
stale=""
for cell in $cells ritile_site; do
  [ -f "build/lef/$cell.lef" ] || fail "build/lef/$cell.lef is missing; run make layouts"
  if ! cmp -s "$lef_dir/$cell.lef" "build/lef/$cell.lef"; then
    stale="$stale $cell"
  fi
done
[ -z "$stale" ] || fail "$lef_dir/ differs from build/lef/ for$stale, so it does not describe build/gds;" \
  "run make views, or set RITILE_LEF_DIR=build/lef while the views are not committed"

# platform files
rm -rf build/platform "$out"
mkdir -p build/platform "$out"
cp "$platform/lef/sky130_fd_sc_hs.tlef" "$platform/make_tracks.tcl" "$platform/setRC.tcl" \
  "$platform/pdn.tcl" "$platform/fastroute.tcl" "$platform/sky130hs.lyt" build/platform/

start=$(date +%s)

# place and route
if ! RITILE_NETLIST=$netlist RITILE_LEF_DIR=$lef_dir RITILE_BLOCK_DIR=$out RITILE_CELLS="$cells" openroad -no_init -no_splash -exit flow/pnr.tcl > "$out/pnr.log" 2>&1; then
  grep -E "ERROR|Error" "$out/pnr.log" >&2 || tail -n 20 "$out/pnr.log" >&2
  fail "place and route of $netlist failed, see $out/pnr.log"
fi
for file in final.odb final.def; do
  [ -s "$out/$file" ] || fail "$out/$file was not written, see $out/pnr.log"
done

# stream
lefs=(--lef build/platform/sky130_fd_sc_hs.tlef)
for cell in ritile_site $cells; do
  lefs+=(--lef "$lef_dir/$cell.lef")
done
if ! "$python" scripts/stream_block.py --def "$out/final.def" --tech build/platform/sky130hs.lyt "${lefs[@]}" \
  --gds build/gds --out "$out/final.gds" > "$out/stream.log" 2>&1; then
  cat "$out/stream.log" >&2
  fail "streaming failed, see $out/stream.log"
fi
[ -s "$out/final.gds" ] || fail "$out/final.gds was not written, see $out/stream.log"

# summary
grep -E "^(die|cells|detailed route violations|antenna check):" "$out/pnr.log"
echo "block: $out/final.odb, $out/final.def and $out/final.gds in $(( $(date +%s) - start )) s"
