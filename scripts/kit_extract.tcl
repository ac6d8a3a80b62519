# Magic netlist of one kit cell, with its devices' junctions and the wiring's coupling capacitance and no
# wire resistance, as signoff extracts our own cells. It reads KIT_GDS, loads KIT_CELL and writes
# KIT_DIR/KIT_CELL.ext and KIT_DIR/KIT_CELL.spice.
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/kit_extract.tcl

proc fail {message} {
    puts stderr "kit_extract.tcl: $message"
    exit 1
}

# inputs
foreach name {KIT_GDS KIT_CELL KIT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds [file normalize $::env(KIT_GDS)]
set cell $::env(KIT_CELL)
set folder [file normalize $::env(KIT_DIR)]
if {![file readable $gds]} {
    fail "$gds: no such file"
}
if {[catch {file mkdir $folder} message]} {
    fail "$folder: $message"
}

# A failed run must not leave an older netlist behind.
set ext [file join $folder $cell.ext]
set spice [file join $folder $cell.spice]
file delete -force $ext $spice

# read the stream
drc off
crashbackups stop
if {[catch {gds read $gds} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds: holds no cell $cell"
}
if {[catch {load $cell} message]} {
    fail "$gds: cannot load $cell: $message"
}
select top cell
expand

# Magic writes the .ext file into the working folder.
cd $folder

# extraction
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract do aliases
if {[catch {extract all} message]} {
    fail "$cell: extraction failed: $message"
}
if {![file exists $ext]} {
    fail "$ext was not written"
}

# netlist
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
if {[catch {ext2spice -o $spice} message]} {
    fail "$cell: ext2spice failed: $message"
}
if {![file exists $spice] || [file size $spice] == 0} {
    fail "$spice was not written"
}
puts "kit_extract.tcl: wrote $spice"
exit 0
