* branch: impedance into RF at {{ freq }} Hz, switch on and off
.include {{ header }}
.include {{ netlist }}

vdd  vdd  0 dc {vdd}
von  rfon  0 dc 0 ac 1
voff rfoff 0 dc 0 ac 1

* ports RF G GB VSS
xon  rfon  vdd 0   0 {{ cell }}
xoff rfoff 0   vdd 0 {{ cell }}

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
