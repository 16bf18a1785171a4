* TERSE latch data deck: {cell} combinational {data}->{output} with {clock} high, at {corner}
* {clock} is high throughout, so the latch is transparent; {data} is low from the DC
* point, so Q starts low.  {data} rises with ramp sdat at t2 (Q rise) and falls with
* the same ramp at t3 (Q fall).  Q drives the grid load cl.  One analysis per
* (sdat, cl): see the .control block.
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param sdat={sdat0} cl={cl0} tq={tq0}
.param t2=1n
.param t3='t2 + sdat + tq + 1n'
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 {{vdd}}
V{data} {data} 0 pwl(0 0 {{t2}} 0 {{t2+sdat}} {{vdd}} {{t3}} {{vdd}} {{t3+sdat}} 0)
{side_sources}
XDUT {ports} {cell}
CL {output} 0 {{cl}}
.options method=gear
.control
set filetype=binary
{analyses}
.endc
.end
