* nsw switch: impedance into D at 2 GHz, on and off
.include {{ header }}
.include {{ netlist }}

von  don  0 dc 0 ac 1
voff doff 0 dc {vdd/2} ac 1
vgon gon  0 dc {vdd}

xon  don  gon 0 0 {{ cell }}
xoff doff 0   0 0 {{ cell }}

.control
ac lin 1 {{ freq }} {{ freq }}
let zon = -1/i(von)
let zoff = -1/i(voff)
let zon_re = real(zon)
let zon_im = imag(zon)
let zoff_re = real(zoff)
let zoff_im = imag(zoff)
print zon_re zon_im zoff_re zoff_im
.endc
.end
