* nsw Ron from a DC operating point and Coff from AC at 100 MHz
.include {{ header }}
.include {{ netlist }}

ion  0    don dc 1m
vgon gon  0   dc {vdd}
xon  don  gon 0 0 nsw

voff doff 0 dc {vdd/2} ac 1
xoff doff 0 0 0 nsw

.control
op
let ron_dc = v(don)/1e-3
print ron_dc
ac lin 1 100e6 100e6
let coff_lf = imag(-i(voff))/(2*pi*100e6)
print coff_lf
.endc
.end
