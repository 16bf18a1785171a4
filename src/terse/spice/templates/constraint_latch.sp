* TERSE latch constraint deck: {cell} {data} against {clock} falling (the closing edge), at {corner}
* {clock} is high from the DC point, so the latch is transparent and Q follows
* {data}, which sits at dinit.  The measured closing edge (ramp sclk) starts at t2;
* its 50 % point is tc.  {data} makes one edge to dafter (ramp sdat) whose 50 % point
* lies at tc - offset for a setup case (the new value is to be stored) or at
* tc + offset for a hold case (the stored value dinit is to stand).  Each analysis
* sets sclk, sdat, the levels and the data edge time td (50 % point).
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param sclk={sclk0} sdat={sdat0} cl={cl}
.param dinit=0 dafter=1 td=1n
.param t2={t2}
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pwl(0 {{vdd}} {{t2}} {{vdd}} {{t2+sclk}} 0)
V{data} {data} 0 pwl(0 {{dinit*vdd}} {{td-sdat/2}} {{dinit*vdd}} {{td+sdat/2}} {{dafter*vdd}})
{side_sources}
XDUT {ports} {cell}
CL {output} 0 {{cl}}
.options method=gear
.control
set filetype=binary
{analyses}
.endc
.end
