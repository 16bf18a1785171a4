* TERSE constraint deck: {cell} {data} against {clock} rising, at {corner}
* Edge 1 (fast) stores the opposite of the value under test (dinit).  The
* measured edge 2 (ramp sclk) starts at t2; its 50 % point is tc.  The data pin
* makes one edge (ramp sdat) whose 50 % point lies at tc - setup_offset for a
* setup case (D takes the new value before the edge) or at tc + hold_offset for a
* hold case (D leaves the captured value after the edge).  Each analysis sets
* sclk, sdat, the two levels and the data edge time td (50 % point).
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tfast={tfast}
.param sclk={sclk0} sdat={sdat0} cl={cl}
.param dinit=0 dbefore=0 dafter=1 td=1n
.param t1=100p
.param t2={t2}
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pwl(0 0 {{t1}} 0 {{t1+tfast}} {{vdd}} {{t1+{pulse}}} {{vdd}} {{t1+{pulse}+tfast}} 0
+ {{t2}} 0 {{t2+sclk}} {{vdd}})
V{data} {data} 0 pwl(0 {{dinit*vdd}} {{t1+{moves}}} {{dinit*vdd}} {{t1+{moves}+tfast}} {{dbefore*vdd}}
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
