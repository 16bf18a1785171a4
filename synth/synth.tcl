# Yosys mapping of a design in synth/ onto the TERSE library (run from any folder):
#
#   TMPDIR=/tmp TERM=dumb yosys -c synth/synth.tcl
#
# The design is synth/$TERSE_SYNTH_TOP.v with top module $TERSE_SYNTH_TOP (default
# counter4).  Flip-flops are mapped by dfflibmap onto the cells of
# libraries/tt_025C_1v80/terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib (or the file
# named by $TERSE_SYNTH_LIB); combinational logic by abc onto the kit's
# sky130_fd_sc_hd__tt_025C_1v80.lib in $PDK_ROOT.  Writes to $TERSE_SYNTH_OUT
# (default build/synth): premap.json (stat -json after synth), stat.json (stat -json
# after mapping) and TOP.v (the mapped netlist).

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(TERSE_SYNTH_LIB)]} {
  set lib $::env(TERSE_SYNTH_LIB)
} else {
  set lib [file join $root libraries tt_025C_1v80 \
             terse_sky130_fd_sc_hd_seq__tt_025C_1v80.lib]
}
if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set: it must name the folder that holds sky130A"
}
set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
               sky130_fd_sc_hd__tt_025C_1v80.lib]
if {[info exists ::env(TERSE_SYNTH_OUT)]} {
  set out $::env(TERSE_SYNTH_OUT)
} else {
  set out [file join $root build synth]
}
if {[info exists ::env(TERSE_SYNTH_TOP)]} {
  set top $::env(TERSE_SYNTH_TOP)
} else {
  set top counter4
}
set design [file join $root synth $top.v]
foreach f [list $lib $kit_lib $design] {
  if {![file readable $f]} {
    error "missing file $f"
  }
}
file mkdir $out

yosys read_liberty -lib $lib
yosys read_verilog $design
yosys synth -top $top
yosys tee -q -o [file join $out premap.json] stat -json
yosys dfflibmap -liberty $lib
yosys abc -liberty $kit_lib
yosys opt_clean
yosys tee -q -o [file join $out stat.json] stat -json
yosys write_verilog -noattr [file join $out $top.v]
