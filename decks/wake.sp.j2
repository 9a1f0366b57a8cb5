* tunebank wake: one transient without RF through the load, sleep and enable of each code, then sp points
{% import "logic_holds.sp.j2" as logic_holds -%}
.include {{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 dc {vdd}

* the dc value serves the sp points, which the bench alters to the code with LD and EN high; the pwl the transient
{% for node, points in sources.items() %}v{{ node | lower }} {{ node | lower }} 0 dc {{ initial[node] }} pwl({{ points }})
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
vrv rfv 0 dc 0 ac 1 portnum 1 z0 50
vrp rfp 0 dc 0 ac 1 portnum 2 z0 50

* holds on the switch gate and X of every branch: a source behind rh, whose ac value keeps it open at 2 GHz.
* rh is {{ open_ohm }} ohm in the transient and at the final points, and the bench lowers it at a held point.
* An inductor in place of the ac value made each held operating point take over 1,000 Newton iterations
{% for net in holds %}vh{{ loop.index0 }} h{{ loop.index0 }} 0 dc 0
rh{{ loop.index0 }} h{{ loop.index0 }} x1.{{ net }} {{ open_ohm }} ac={{ open_ohm }}
{% endfor %}
* holds on the logic, joined at every sp point at the levels of the enabled code
{{ logic_holds.holds(logic, open_ohm) }}
.nodeset {% for net, level in nodeset.items() %} v(x1.{{ net }})={{ level }}{% endfor %}

.end
