{#- load sequence of the state latch: sources from latch_load.sources(), measures for each phase -#}
{#- the supply node is fed by a source named v<node>; probes map each read name to the node it reads -#}
{% macro sources(points) -%}
{% for node, pwl in points.items() %}
v{{ node | lower }} {{ node }} 0 pwl({{ pwl }})
{%- endfor %}
{%- endmacro %}

{% macro measures(phases, supply, probes) -%}
meas tran vdd_v find v({{ supply }}) at={{ phases[0].start + 1e-9 }}
{%- for phase in phases %}
meas tran hold_{{ phase.index }} avg i(v{{ supply }}) from={{ phase.window_from }} to={{ phase.enable }}
{%- for name, node in probes.items() %}
meas tran {{ name | lower }}_read_{{ phase.index }} find v({{ node }}) at={{ phase.read }}
meas tran {{ name | lower }}_asleep_{{ phase.index }} max v({{ node }}) from={{ phase.start }} to={{ phase.enable }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
