* tunebank bias: operating point with code {{ code }} on both banks, EN {{ 1 if en else 0 }}
.include {{ header }}
.include {{ netlist }}
.options klu

vdd  vdd 0 dc {vdd}
vld  ld  0 dc {vdd}
ven  en  0 dc {{ '{vdd}' if en else 0 }}
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc {{ '{vdd}' if bits[bit] else 0 }}
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
rrfp rfp 0 1
rrfv rfv 0 1

.control
set numdgt=8
op
let x_var = v(x1.{{ probes.var }})
let x_par = v(x1.{{ probes.par }})
let idd = -i(vdd)
let vdd_v = v(vdd)
print x_var x_par idd vdd_v
.endc
.end
