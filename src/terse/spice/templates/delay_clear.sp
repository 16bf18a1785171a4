* TERSE clear deck: {cell} clear {pin}->{output} at {corner}
* A fast {clock} edge stores {data}=1, so Q is high.  {clock} is then left at clk1
* and {data} moved to dat1 (the side state).  {pin} falls with ramp sclr from t2
* and clears Q into the grid load cl.  One analysis per (side state, sclr, cl).
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tfast={tfast}
.param sclr={sclr0} cl={cl0} clk1=0 dat1=1
.param t1=100p
.param t2='t1 + 1.5n'
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pwl(0 0 {{t1}} 0 {{t1+tfast}} {{vdd}} {{t1+500p}} {{vdd}}
+ {{t1+500p+tfast}} {{clk1*vdd}})
V{data} {data} 0 pwl(0 {{vdd}} {{t1+700p}} {{vdd}} {{t1+700p+tfast}} {{dat1*vdd}})
V{pin} {pin} 0 pwl(0 {{vdd}} {{t2}} {{vdd}} {{t2+sclr}} 0)
{side_sources}
XDUT {ports} {cell}
CL {output} 0 {{cl}}
.options method=gear
.control
set filetype=binary
{analyses}
.endc
.end
