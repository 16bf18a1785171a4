* TERSE delay deck: {cell} rising_edge {clock}->{output} at {corner}
* Edge 1 (fast) stores D=0; D rises; edge 2 (ramp sclk) gives Q rise;
* D falls; edge 3 (ramp sclk) gives Q fall.  Q drives the grid load cl.
* One analysis per (sclk, cl): see the .control block.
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
V{clock} {clock} 0 pwl(0 0 {{t1}} 0 {{t1+tfast}} {{vdd}} {{t1+500p}} {{vdd}} {{t1+500p+tfast}} 0
+ {{t2}} 0 {{t2+sclk}} {{vdd}} {{t2+sclk+tq}} {{vdd}} {{t2+sclk+tq+tfast}} 0
+ {{t3}} 0 {{t3+sclk}} {{vdd}})
V{data} {data} 0 pwl(0 0 {{t1+700p}} 0 {{t1+700p+tfast}} {{vdd}}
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
