* tunebank sleep: codes {{ phases | map(attribute="code") | join(" and ") }} loaded, each held asleep with D turned to its complement
.include {{ header }}
.include {{ netlist }}
* Gear, because the trapezoidal rule rings the supply current by +-4 uA from point to point at 20 ns steps
.options klu method=gear

vvdd vdd 0 dc {vdd}
{% for node, points in sources.items() %}v{{ node | lower }} {{ node | lower }} 0 pwl({{ points }})
{% endfor %}
x1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd 0 {{ cell }}
rrfp rfp 0 1
rrfv rfv 0 1

* start values of the logic at the first code, LD high and EN low, so the operating point needs no gmin stepping
.nodeset {% for net, level in nodeset.items() %} v(x1.{{ net }})={{ level }}{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ largest }}
meas tran vdd_v find v(vdd) at={{ phases[0].hold_from }}
{% for phase in phases %}meas tran ld_{{ phase.index }} max v(ld) from={{ phase.settled }} to={{ phase.end }}
meas tran en_{{ phase.index }} max v(en) from={{ phase.start }} to={{ phase.end }}
{% for bit in range(6) %}meas tran q{{ bit }}_min_{{ phase.index }} min v(x1.xl_q{{ bit }}) from={{ phase.settled }} to={{ phase.end }}
meas tran q{{ bit }}_max_{{ phase.index }} max v(x1.xl_q{{ bit }}) from={{ phase.settled }} to={{ phase.end }}
meas tran g{{ bit }}_max_{{ phase.index }} max v(x1.g{{ bit }}) from={{ phase.settled }} to={{ phase.end }}
meas tran gb{{ bit }}_max_{{ phase.index }} max v(x1.gb{{ bit }}) from={{ phase.settled }} to={{ phase.end }}
{% endfor %}{% endfor %}print {{ names | join(" ") }}
* the supply current at the transient's own points, which the bench averages itself: in a trial, meas avg
* gave 0.248 for the mean of a step from 0 to 1 over a window whose exact mean was 0.385
set wr_singlescale
wrdata {{ data }} i(vvdd)
.endc
.end
