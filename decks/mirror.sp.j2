* mirror: OUT current against the IN reference, OUT held at VDD/2
.include {{ header }}
.include {{ netlist }}

iref 0   inref dc {{ current }}
vin  inref in  dc 0
vout out   0   dc {vdd/2}

x1 in out 0 {{ cell }}

.control
set numdgt=10
op
let iin = i(vin)
let iout = -i(vout)
let vin_v = v(in)
print iin iout vin_v
.endc
.end
