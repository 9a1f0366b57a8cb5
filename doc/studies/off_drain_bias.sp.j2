* off nsw under a 10 dBm swing at RFP: peak drain-source voltage for two biases of X
.include {{ header }}
.include {{ netlist }}

.param rx=20k cap=0.7p vpk=0.73

vrf  rfp  0 dc 0 sin(0 {vpk} 2g)
vdd  vdd  0 dc {vdd}

* X held at VDD through Rx, as the plan draws it
c1   rfp  x1  {cap}
r1   vdd  x1  {rx}
xs1  x1   0 0 0 nsw

* X held near VDD/2 by Rx and an equal resistor to VSS
c2   rfp  x2  {cap}
r2a  vdd  x2  {rx}
r2b  x2   0   {rx}
xs2  x2   0 0 0 nsw

.ic v(x1)={vdd} v(x2)={vdd/2}
.control
tran 5p 60n 50n uic
meas tran vds_high max v(x1)
meas tran vds_half max v(x2)
meas tran vds_half_min min v(x2)
.endc
.end
