* TERSE asynchronous-pin constraint deck: {cell} {data} against {clock} rising, at {corner}
* The cell starts in reset ({data} at dinit from the DC point on).  With pulse=1 a
* fast {clock} pulse comes while the reset is held (the cell was clocked in reset);
* with pulse=0 {clock} stays low until the measured edge (the cell idled in reset, so
* the floating nodes of its stacks sit at their DC levels).  The measured edge 2
* (ramp sclk) starts at t2; {data} makes one edge (ramp sdat) whose 50 % point lies
* at tc - offset (recovery) or tc + offset (removal), tc being the CLK 50 % point.
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tfast={tfast}
.param sclk={sclk0} sdat={sdat0} cl={cl}
.param dinit=0 dbefore=0 dafter=1 td=1n pulse=1
.param t1=100p
.param t2={t2}
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pwl(0 0 {{t1}} 0 {{t1+tfast}} {{pulse*vdd}} {{t1+500p}} {{pulse*vdd}}
+ {{t1+500p+tfast}} 0 {{t2}} 0 {{t2+sclk}} {{vdd}})
V{data} {data} 0 pwl(0 {{dinit*vdd}} {{t1+700p}} {{dinit*vdd}} {{t1+700p+tfast}} {{dbefore*vdd}}
+ {{td-sdat/2}} {{dbefore*vdd}} {{td+sdat/2}} {{dafter*vdd}})
{side_sources}
XDUT {ports} {cell}
CL {output} 0 {{cl}}
.options method=gear
.control
set filetype=binary
{analyses}
.endc
.end
