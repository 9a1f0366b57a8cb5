* tunebank direct: {{ 'the lumped network driven at RFP' if network else 'the bank at RFV with RFP shorted' }}, codes loaded through the latch
{% import "lumped_network.sp.j2" as lumped -%}
.include {{ header }}
.include {{ netlist }}
* without the 1 Tohm shunt from every node, the operating point of some extractions of the bank inside the
* network fails every gmin and source stepping; 1 pS is far below any admittance of the bank at 2 GHz
.options klu rshunt=1e12

vdd vdd 0 dc {vdd}
vld ld  0 dc {vdd}
ven en  0 dc {vdd}
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc 0
{% endfor %}
{% if network %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
vin in 0 dc 0 ac 1
vprobe in rfp dc 0

{{ lumped.network(l1, l2, r1, r2, km, c2, rl, l3, r3) }}
{% else %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
vin rfv 0 dc 0 ac 1
vrp rfp 0 dc 0
{% endif %}
.control
set numdgt=10
set appendwrite
{% for var, par in codes %}
{% for bit in range(3) %}alter vd{{ bit }} dc={{ vdd if var // 2 ** bit % 2 else 0 }}
alter vd{{ bit + 3 }} dc={{ vdd if par // 2 ** bit % 2 else 0 }}
{% endfor %}
ac lin {{ points }} {{ fstart }} {{ fstop }}
{% if network %}
let var = real(frequency) * 0 + {{ var }}
let par = real(frequency) * 0 + {{ par }}
let iin = i(vprobe)
let zin = v(rfp) / iin
let p_in = 0.5 * real(v(rfp) * conj(iin))
let p_load = 0.5 * mag(v(out)) ^ 2 / {{ rl }}
wrdata {{ data }} var par zin p_in p_load
{% else %}
let var = real(frequency) * 0 + {{ var }}
let y = -i(vin)
wrdata {{ data }} var y
{% endif %}
{% endfor %}
.endc
.end
