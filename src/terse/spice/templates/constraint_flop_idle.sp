* TERSE constraint deck, idle history: {cell} {data} against {clock} rising, at {corner}
* The cell starts at its DC point with every pin at its level before the measured
* edge and Q stored by the .nodeset of its storage node: nothing moves before the
* measured edge 2 (ramp sclk, starting at t2), so the floating nodes of its stacks sit
* at their DC levels, as in a flop that has held its state for long.  The data pin
* makes one edge (ramp sdat) whose 50 % point lies at td, as in constraint_flop.sp.
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tfast={tfast}
.param sclk={sclk0} sdat={sdat0} cl={cl}
.param dbefore=0 dafter=1 td=1n
.param t2={t2}
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{clock} {clock} 0 pwl(0 0 {{t2}} 0 {{t2+sclk}} {{vdd}})
V{data} {data} 0 pwl(0 {{dbefore*vdd}} {{td-sdat/2}} {{dbefore*vdd}} {{td+sdat/2}} {{dafter*vdd}})
{side_sources}
XDUT {ports} {cell}
CL {output} 0 {{cl}}
{nodeset}
.options method=gear gmin={gmin}
.control
set filetype=binary
{analyses}
.endc
.end
