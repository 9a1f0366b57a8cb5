* branch: one branch {{ state }} under the peak swing of its bank at {{ freq }} Hz
.include {{ header }}
.include {{ netlist }}

vdd vdd 0 dc {vdd}
vrf rf  0 dc 0 sin(0 {{ vpk }} {{ freq }})

* ports RF G GB VSS
{% if state == "on" -%}
xdut rf vdd 0 0 {{ cell }}
{%- else -%}
xdut rf 0 vdd 0 {{ cell }}
{%- endif %}

.control
op
let x_dc = v(xdut.x)
print x_dc
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize v(xdut.x) v(xdut.gate)
wrdata {{ data }} v(xdut.x) v(xdut.gate)
.endc
.end
