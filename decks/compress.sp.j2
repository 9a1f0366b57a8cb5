* tunebank compress: two-port sp at the codes k/k, then the ports driven by stepped sines
{% import "logic_holds.sp.j2" as logic_holds -%}
.include {{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 dc {vdd}
vld ld  0 dc {vdd}
ven en  0 dc {vdd}
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc 0
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}

* each port: the sp source, then one sine a power step, all at 0 V until the bench alters them
vrv rfv nv0 dc 0 ac 1 portnum 1 z0 50
vrp rfp np0 dc 0 ac 1 portnum 2 z0 50
{% for step in range(steps) %}vrv{{ step }} nv{{ step }} {{ "nv%d" % (step + 1) if step + 1 < steps else 0 }} dc 0 sin(0 0 {{ freq }} 0)
vrp{{ step }} np{{ step }} {{ "np%d" % (step + 1) if step + 1 < steps else 0 }} dc 0 sin(0 0 {{ freq }} 0)
{% endfor %}
{{ logic_holds.holds(logic, open_ohm) }}
.end
