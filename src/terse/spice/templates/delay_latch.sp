* TERSE latch delay deck: {cell} rising_edge {clock}->{output} at {corner}
* {clock} is high from the DC point with {data} low, so the latch is transparent and
* Q starts low.  A fast {clock} fall at t1 closes it; {data} rises 200 ps later.
* Opening edge 2 (ramp sclk) at t2 gives Q rise; {clock} closes fast tq after that
* ramp and {data} falls 200 ps later; opening edge 3 (ramp sclk) at t3 gives Q fall.
* Q drives the grid load cl.  One analysis per (sclk, cl): see the .control block.
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tfast={tfast}
.param sclk={sclk0} cl={cl0} tq={tq0}
.param t1=100p
.param t2='t1 + 1.5n'
.param t3='t2 + sclk + tq + 1n'
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pwl(0 {{vdd}} {{t1}} {{vdd}} {{t1+tfast}} 0
+ {{t2}} 0 {{t2+sclk}} {{vdd}} {{t2+sclk+tq}} {{vdd}} {{t2+sclk+tq+tfast}} 0
+ {{t3}} 0 {{t3+sclk}} {{vdd}})
V{data} {data} 0 pwl(0 0 {{t1+200p}} 0 {{t1+200p+tfast}} {{vdd}}
+ {{t2+sclk+tq+200p}} {{vdd}} {{t2+sclk+tq+200p+tfast}} 0)
{side_sources}
XDUT {ports} {cell}
CL {output} 0 {{cl}}
.options method=gear
.control
set filetype=binary
{analyses}
.endc
.end
