* diffpair check: drain current difference and gm at zero differential input
.include {{ header }}
.include {{ netlist }}

vcm   cm  0  dc {vdd/2}
vid   vid 0  dc 0 ac 1
ep    inp cm vid 0 0.5
en    inn cm vid 0 -0.5
itail tail 0 dc {{ tail }}
vdp   dp  0  dc {vdd}
vdn   dn  0  dc {vdd}

x1 inp inn dp dn tail 0 {{ cell }}

.control
set numdgt=10
op
let delta_i = i(vdn) - i(vdp)
print delta_i
ac lin 1 1k 1k
let gm = real(i(vdn) - i(vdp))
print gm
.endc
.end
