# Magic view of one cell: reads RITILE_GDS, loads RITILE_CELL and saves RITILE_MAG_DIR/RITILE_CELL.mag
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/mag.tcl

proc fail {message} {
    puts stderr "mag.tcl: $message"
    exit 1
}

# inputs
foreach name {RITILE_GDS RITILE_CELL RITILE_MAG_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds [file normalize $::env(RITILE_GDS)]
set cell $::env(RITILE_CELL)
set folder [file normalize $::env(RITILE_MAG_DIR)]
if {![file readable $gds]} {
    fail "$gds: no such file"
}
if {[catch {file mkdir $folder} message]} {
    fail "$folder: $message"
}

# A failed run must not leave an older view behind.
set mag [file join $folder $cell.mag]
file delete -force $mag

# read the stream
drc off
if {[catch {gds read $gds} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds: holds no cell $cell (found: [cellname list allcells])"
}

# load and save
if {[catch {load $cell} message]} {
    fail "$gds: cannot load $cell: $message"
}
select top cell
set bounds [box values]
if {[llength $bounds] != 4 || [lindex $bounds 0] == [lindex $bounds 2] || [lindex $bounds 1] == [lindex $bounds 3]} {
    fail "$gds: cell $cell is empty"
}
if {[catch {save [file rootname $mag]} message]} {
    fail "$mag: $message"
}
if {![file exists $mag] || [file size $mag] == 0} {
    fail "$mag was not written"
}
puts "mag.tcl: wrote $mag"
exit 0
