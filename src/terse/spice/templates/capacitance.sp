* TERSE capacitance deck: {cell} pin {pin} at {corner}
* The pin is driven by a ramp (0-100 % time tramp) while the other pins are held;
* the charge delivered by its source over the ramp, divided by the swing, is the
* pin's capacitance.  Rise: 0 -> vdd; fall: vdd -> 0.
.lib "{models}" {section}
{subckt}
.temp {temp}
.param vdd={vdd}
.param tramp={tramp0} v0=0 v1=1
.param t0=1n
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0
V{pin} {pin} 0 pwl(0 {{v0*vdd}} {{t0}} {{v0*vdd}} {{t0+tramp}} {{v1*vdd}})
{side_sources}
XDUT {ports} {cell}
{loads}
.options method=gear
.control
set filetype=binary
{analyses}
.endc
.end
