# Flat extraction of the routed block with its net labels, with the settings that signoff's pex uses for
# a cell: reads RITILE_GDS, extracts RITILE_CELL and writes RITILE_SPICE
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/extract_block.tcl

proc fail {message} {
    puts stderr "extract_block.tcl: $message"
    exit 1
}

# inputs
foreach name {RITILE_GDS RITILE_CELL RITILE_SPICE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds [file normalize $::env(RITILE_GDS)]
set cell $::env(RITILE_CELL)
set spice [file normalize $::env(RITILE_SPICE)]
if {![file readable $gds]} {
    fail "$gds: no such file"
}

# A failed run must not leave an older netlist behind. Magic writes its .ext files into the working
# folder, so the run moves into the netlist's folder.
file delete -force $spice
cd [file dirname $spice]

# read the stream
crashbackups stop
drc off
if {[catch {gds read $gds} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds: holds no cell $cell (found: [cellname list allcells])"
}
if {[catch {load $cell} message]} {
    fail "$gds: cannot load $cell: $message"
}
select top cell
expand

# extraction
extract do local
extract no resistance
extract do aliases
if {[catch {extract all} message]} {
    fail "extract all: $message"
}
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top off
ext2spice cthresh 0
if {[catch {ext2spice -o $spice} message]} {
    fail "ext2spice: $message"
}
if {![file exists $spice] || [file size $spice] == 0} {
    fail "$spice was not written"
}
puts "extract_block.tcl: wrote $spice"
exit 0
