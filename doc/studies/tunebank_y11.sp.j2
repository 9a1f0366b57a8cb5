* tunebank: Y11 at RFV at 2 GHz with RFP shorted, code {{ code }} loaded through the latch with LD and EN high
.include {{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 dc {vdd}
vld ld  0 dc {vdd}
ven en  0 dc {vdd}
{% for bit in range(6) %}vd{{ bit }} d{{ bit }} 0 dc {{ '{vdd}' if bits[bit] else 0 }}
{% endfor %}
x1 0 rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
vrf rfv 0 dc 0 ac 1

.control
set numdgt=8
ac lin 1 2e9 2e9
let y = -i(vrf)
let g = real(y)
let b = imag(y)
print g b
.endc
.end
