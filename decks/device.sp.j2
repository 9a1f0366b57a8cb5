* nsw per-width figures: Ron from a DC operating point, Coff and on gate capacitance from AC
.include {{ header }}
.include {{ netlist }}

ion  0    don dc 1m
vgon gon  0   dc {vdd}
xon  don  gon 0 0 {{ cell }}

voff doff 0 dc {vdd/2} ac 1
xoff doff 0 0 0 {{ cell }}

vgate gate 0 dc {vdd} ac 1
xgate 0 gate 0 0 {{ cell }}

.control
op
let ron_dc = v(don)/1e-3
print ron_dc
ac lin 1 {{ freq }} {{ freq }}
let coff = imag(-i(voff))/(2*pi*{{ freq }})
let cgate_on = imag(-i(vgate))/(2*pi*{{ freq }})
print coff cgate_on
.endc
.end
