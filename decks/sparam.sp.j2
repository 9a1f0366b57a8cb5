* tunebank sparam: two-port Y between RFV (port 1) and RFP (port 2) at the codes k/k, loaded through the latch
{% import "logic_holds.sp.j2" as logic_holds -%}
.include {{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 dc {vdd}
vld ld  0 dc {vdd}
ven en  0 dc {vdd}

* plain sources on D: controlled sources made the operating point of some extractions fail every stepping
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc 0
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
vrv rfv 0 dc 0 ac 1 portnum 1 z0 50
vrp rfp 0 dc 0 ac 1 portnum 2 z0 50
{{ logic_holds.holds(logic, open_ohm) }}

.control
{% for line in control %}{{ line }}
{% endfor %}.endc
.end
