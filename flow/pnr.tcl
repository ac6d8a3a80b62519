# Places and routes the ritile block with our own cells on the sky130hs technology. The library has no
# buffer, tie or clock buffer, so there is no resizer step and no clock tree, and every step is run here.

set netlist [expr {[info exists ::env(RITILE_NETLIST)] ? $::env(RITILE_NETLIST) : "flow/block.v"}]
set lef_dir [expr {[info exists ::env(RITILE_LEF_DIR)] ? $::env(RITILE_LEF_DIR) : "lef"}]
set platform build/platform
set out [expr {[info exists ::env(RITILE_BLOCK_DIR)] ? $::env(RITILE_BLOCK_DIR) : "build/block"}]
set top ritile_block
set cells $::env(RITILE_CELLS)

# The platform's met4 straps need a core at least 28.8 um wide (PDN-0185 at 42 sites), and its
# met5 straps at least nine rows.
set core_sites 64
set core_rows 9
set margin_sites 10
set margin_rows 2

proc template_value {section key} {
  set in [open tech/template.toml]
  set text [read $in]
  close $in
  if {![regexp "\\\[$section\\\]\[^\\\[\]*\\n$key = (\[^\\n\]+)" $text -> value]} {
    error "tech/template.toml has no $key in \[$section\]"
  }
  return [string trim $value {" }]
}

proc fail {message} {
  puts "ERROR: $message"
  exit 1
}

set site [template_value site name]
set site_width [template_value site width_um]
set row_height [template_value row height_um]
set tap_cell [template_value taps cell]
set tap_pitch_sites [template_value taps max_pitch_sites]
set fill_cell [template_value fill cell]

# libraries and netlist
read_lef $platform/sky130_fd_sc_hs.tlef
read_lef $lef_dir/ritile_site.lef
foreach cell $cells {
  read_lef $lef_dir/$cell.lef
}
read_liberty lib/ritile__tt_025C_1v80.lib

read_verilog $netlist
if {[catch {link_design $top} message]} {
  fail "$netlist does not link: $message"
}

# A cell that the Liberty lacks is linked as a LEF master without timing, which is all that placement
# and routing need, because the flow runs no timing-driven step.
set block [ord::get_db_block]
foreach master [lsort -unique [lmap inst [$block getInsts] {[$inst getMaster] getName}]] {
  if {[llength [get_lib_cells -quiet */$master]] == 0} {
    puts "note: $master is placed from its LEF alone, because the Liberty has no such cell"
  }
}
source $platform/setRC.tcl

# The core starts a whole number of sites and rows from the die origin, so that IFP-0028 leaves it
# in place and the li1 pins stay on the li1 tracks.
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_w [expr {$core_sites * $site_width}]
set core_h [expr {$core_rows * $row_height}]
initialize_floorplan -site $site \
  -die_area [list 0 0 [expr {$core_w + 2 * $core_x}] [expr {$core_h + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
source $platform/make_tracks.tcl

# Taps stand at both ends of every row. tapcell staggers the others between rows and sets them twice
# the distance apart within a row, so half the template's pitch is passed.
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell \
  -distance [expr {$tap_pitch_sites * $site_width / 2}]

# power grid
source $platform/pdn.tcl
pdngen

# pins and placement
set ::env(MIN_ROUTING_LAYER) met1
set ::env(MIN_CLK_ROUTING_LAYER) met3
set ::env(MAX_ROUTING_LAYER) met5
source $platform/fastroute.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
check_placement -verbose

# routing
global_route -guide_file $out/route.guide -congestion_iterations 30
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -or_seed 1 -verbose 1

# fill
filler_placement $fill_cell
check_placement -verbose
global_connect

# supply pins
foreach inst [$block getInsts] {
  foreach pin {VPWR VGND} {
    set iterm [$inst findITerm $pin]
    if {$iterm == "NULL" || [$iterm getNet] == "NULL"} {
      fail "[$inst getName] has no net on $pin"
    }
  }
}

# routing result
set dbu [$block getDbUnitsPerMicron]
set violations [detailed_route_num_drvs]
puts "detailed route violations: $violations"
if {$violations > 0} {
  fail "detailed routing left $violations violations, listed in $out/route_drc.rpt"
}
if {![design_is_routed]} {
  fail "the design has unrouted nets"
}

# antennas: the verbose report lists every net that reaches a gate, which gives the count checked
set antenna_nets [check_antennas -verbose -report_file $out/antennas.rpt]
set in [open $out/antennas.rpt]
set checked [llength [regexp -all -inline -line {^Net: } [read $in]]]
close $in
puts "antenna check: $checked nets checked, $antenna_nets violations"
if {$antenna_nets > 0} {
  fail "$antenna_nets nets break the antenna rules, listed in $out/antennas.rpt"
}
if {$checked == 0} {
  fail "the antenna check found no net with a gate; the LEF carries no ANTENNAGATEAREA"
}

# summary
set counts {}
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set die [$block getDieArea]
puts "die: [expr {double([$die dx]) / $dbu}] x [expr {double([$die dy]) / $dbu}] um"
dict for {master count} $counts {
  puts "cells: $master $count"
}
report_design_area

write_db $out/final.odb
write_def $out/final.def
