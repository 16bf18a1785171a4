# Timed paths of the TERSE library in OpenSTA: arrival against one ngspice run of the
# same netlist, 10 %.
#
#   sta -no_init -no_splash -exit sta/paths.tcl
#
# Reads libraries/tt_025C_1v80/terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib (or the
# file named by $TERSE_PATHS_LIB) and sta/paths.v, clocks every flop and the latch
# from port clk with a set input transition, and prints one "NAME = value" line per
# figure:
#   library = <library name>
#   clk transition = <ns>                     set_input_transition of port clk
#   <inst>/CLK slew_rise = <ns>               clock slew the CLK->Q arc sees
#   <inst>/GATE slew_rise = <ns>              the same for the latch enable
#   <net> load = <pF>                         sum of the capacitance of the D pins on net
#   <inst>/<pin> arrival_rise = <ns>          latest arrival of a rising pin
#   <inst>/<pin> arrival_fall = <ns>          latest arrival of a falling pin
#   <inst>/<pin> slew_rise = <ns>             slew of a rising pin
#   <inst>/<pin> slew_fall = <ns>             slew of a falling pin
# Times in ns, capacitance in pF (the library's units).  No parasitics are read, so
# a flop-to-flop arrival is one CLK->Q table lookup at (clock transition, D pin
# load), and the latch path adds one D->Q lookup at (latch D slew, D pin load).

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(TERSE_PATHS_LIB)]} {
  set lib_file $::env(TERSE_PATHS_LIB)
} else {
  set lib_file [file join $root libraries tt_025C_1v80 \
                  terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib]
}
set netlist [file join $root sta paths.v]
foreach f [list $lib_file $netlist] {
  if {![file readable $f]} {
    error "missing file $f"
  }
}

# Between the del_1_7_7 index_1 points 0.122474 and 0.282311 ns.
set clk_transition 0.2
set period 2.0

read_liberty $lib_file
read_verilog $netlist
link_design paths

# OpenSTA links a cell the library lacks as a black box with only a warning.
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {[llength [get_lib_cells -quiet */$ref]] == 0} {
    error "$lib_file has no cell $ref (instance [get_full_name $inst])"
  }
}

create_clock -name clk -period $period [get_ports clk]
set_input_transition $clk_transition [get_ports clk]
# The CLK pins see the port's slew (an ideal clock would use set_clock_transition).
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [get_ports din]
set_input_transition $clk_transition [get_ports din]
set_output_delay 0 -clock clk [all_outputs]

# Registers whose D is driven by another register's Q: one timed path each.
set endpoints {FF2/D FF3/D FF4/D FF5/D FF6/D FF7/D FF8/D}

# Latch path
# FF9/Q reaches LAT1/D while clk is high, so OpenSTA borrows time and starts LAT1/Q
# at the D arrival plus the D->Q delay.  The pin arrival property after the latch
# keeps the GATE->Q value until a report has searched through latches, so the
# arrivals at LAT1/Q and FF10/D are read from the path find_timing_paths returns.
set latch_data LAT1/D
set latch_out LAT1/Q
set latch_endpoint FF10/D

puts "library = [get_name [get_libs *]]"
puts "clk transition = $clk_transition"
foreach pin [concat [get_pins */CLK] [get_pins */GATE]] {
  puts "[get_full_name $pin] slew_rise = [get_property $pin slew_max_rise]"
}

set nets {}
foreach ep [concat $endpoints $latch_data $latch_endpoint] {
  set net [get_nets -of_objects [get_pins $ep]]
  if {[lsearch -exact $nets [get_full_name $net]] < 0} {
    lappend nets [get_full_name $net]
  }
}
foreach name $nets {
  set load 0.0
  foreach pin [get_pins -of_objects [get_nets $name]] {
    if {[get_property $pin direction] == "input"} {
      set cell [get_property [get_cells -of_objects $pin] ref_name]
      set port [get_property $pin lib_pin_name]
      set load [expr {$load + [get_property [get_lib_pins */$cell/$port] capacitance]}]
    }
  }
  puts "$name load = [format %.6f $load]"
}

foreach ep [concat $endpoints $latch_data] {
  set pin [get_pins $ep]
  foreach rf {rise fall} {
    puts "$ep arrival_$rf = [get_property $pin arrival_max_$rf]"
    puts "$ep slew_$rf = [get_property $pin slew_max_$rf]"
  }
}

foreach rf {rise fall} {
  set ends [find_timing_paths -through [get_pins $latch_data] \
              -${rf}_to [get_pins $latch_endpoint] -path_delay max]
  if {[llength $ends] != 1} {
    error "[llength $ends] $rf paths through $latch_data to $latch_endpoint, expected 1"
  }
  set arrival [dict create]
  foreach point [get_property [lindex $ends 0] points] {
    dict set arrival [get_full_name [get_property $point pin]] [get_property $point arrival]
  }
  foreach name [list $latch_out $latch_endpoint] {
    if {![dict exists $arrival $name]} {
      error "the $rf path through $latch_data does not pass $name"
    }
    puts "$name arrival_$rf = [dict get $arrival $name]"
  }
  puts "$latch_endpoint slew_$rf = [get_property [get_pins $latch_endpoint] slew_max_$rf]"
}
