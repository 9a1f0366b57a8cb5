* latch6: codes {{ phases | map(attribute="code") | join(" and ") }} loaded, held asleep, then read back from G and GB
{% import "latch_load.sp.j2" as load -%}
.include {{ header }}
.include {{ netlist }}

vvdd vdd 0 dc {vdd}
{{ load.sources(points) }}

xdut {{ ports | join(" ") }} {{ cell }}
{% for node in outputs %}
c{{ node | lower }} {{ node }} 0 {{ load_f }}
{%- endfor %}

.control
tran {{ step }} {{ stop }}
{{ load.measures(phases, "vdd", probes) }}
print {{ names | join(" ") }}
.endc
.end
