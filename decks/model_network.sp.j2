* tunebank Verilog-A model in the lumped network, driven at RFP, codes loaded through D with LD and EN high
{% import "lumped_network.sp.j2" as lumped -%}
.model tunebank_va {{ module }}

vdd vdd 0 dc {{ vdd }}
vld ld  0 dc {{ vdd }}
ven en  0 dc {{ vdd }}
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc 0
{% endfor %}
n1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 tunebank_va
vin in 0 dc 0 ac 1
vprobe in rfp dc 0
{{ lumped.network(l1, l2, r1, r2, km, c2, rl, l3, r3) }}
.end
