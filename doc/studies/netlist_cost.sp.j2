* tunebank netlist cost: {{ "operating point at code 7/7" if mode == "op" else "transient at code 7/0 under the 2 GHz swing" }}
.include {{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 dc {vdd}
vld ld  0 dc {vdd}
ven en  0 dc {vdd}
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc {{ "{vdd}" if mode == "op" or bit < 3 else 0 }}
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 tunebank
{% if start %}.nodeset {% for net, level in start.items() %} v(x1.{{ net }})={{ '{vdd}' if level else 0 }}{% endfor %}
{% endif %}
vrfv srfv 0 dc 0 sin(0 {{ rfv }} 2e9)
rrfv srfv rfv 10
vrfp srfp 0 dc 0 sin(0 {{ rfp }} 2e9)
rrfp srfp rfp 25

.control
{% if mode == "op" %}op
{% else %}tran 20p 10n
{% endif %}rusage all
.endc
.end
