* mirror check: currents read at the OUT and VSS pins
.include {{ header }}
.include {{ netlist }}

iref   0      in  dc {{ current }}
vout   outsrc 0   dc {vdd/2}
vsense outsrc out dc 0
vgnd   vss    0   dc 0

x1 in out vss {{ cell }}

.control
set numdgt=10
op
let iout_pin = i(vsense)
let ivss_pin = i(vgnd)
print iout_pin ivss_pin
.endc
.end
