* diffpair: drain currents against the differential input, both drains held at VDD
.include {{ header }}
.include {{ netlist }}

vcm   cm  0  dc {vdd/2}
vid   vid 0  dc 0
ep    inp cm vid 0 0.5
en    inn cm vid 0 -0.5
itail tail 0 dc {{ tail }}
vdp   dp  0  dc {vdd}
vdn   dn  0  dc {vdd}

x1 inp inn dp dn tail 0 {{ cell }}

.control
set numdgt=10
set width=200
set height=100000
dc vid {{ -span }} {{ span }} {{ step }}
let diff = i(vdn) - i(vdp)
print v(vid) diff
.endc
.end
