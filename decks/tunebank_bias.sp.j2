* tunebank bias: X of the fourteen branches and the VDD current, off, on and asleep, LD high
.include {{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 dc {vdd}
vld ld  0 dc {vdd}
ven en  0 dc {vdd}

* plain sources on D and EN: controlled sources made the operating point of some extractions fail
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc 0
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
rrfp rfp 0 1
rrfv rfv 0 1

.control
set numdgt=8
{% for state in states %}
{% for bit in range(6) %}alter vd{{ bit }} dc={{ vdd if state.bits[bit] else 0 }}
{% endfor %}alter ven dc={{ vdd if state.en else 0 }}
op
{% for net in probes %}let {{ net }}_{{ state.name }} = v(x1.{{ net }})
{% endfor %}let idd_{{ state.name }} = -i(vdd)
let vdd_v_{{ state.name }} = v(vdd)
print{% for net in probes %} {{ net }}_{{ state.name }}{% endfor %} idd_{{ state.name }} vdd_v_{{ state.name }}
{% endfor %}
.endc
.end
