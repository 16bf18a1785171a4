* TERSE path deck: netlist {design} of {cell} at {corner}, ideal wires
* CLK: rising edges at t0 + k*tper, linear ramps of 0-100 % time tclk (the STA
* input transition over the slew thresholds' span).  din toggles at mid-period,
* high in odd cycles, so a register n stages from din toggles at every edge
* from edge n on.  One transient; see the .control block.
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tper={period} t0={t0} tclk={tclk} tdin={tdin}
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pulse(0 {{vdd}} {{t0}} {{tclk}} {{tclk}} {{tper/2 - tclk}} {{tper}})
V{data} {data} 0 pulse(0 {{vdd}} {{t0 + tper/2}} {{tdin}} {{tdin}} {{tper - tdin}} {{2*tper}})
{instances}
.options method=gear
.control
set filetype=binary
tran {tstep} {tstop} 0 {tmax}
write {raw} {probes}
.endc
.end
