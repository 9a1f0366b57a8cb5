{#- holds on the logic of tunebank instanced as x1: a source behind a resistor whose ac value keeps it open at
    2 GHz; open until common.logic_hold_alters joins it -#}
{% macro holds(nets, open_ohm) -%}
{% for net in nets %}vl{{ loop.index0 }} l{{ loop.index0 }} 0 dc 0
rl{{ loop.index0 }} l{{ loop.index0 }} x1.{{ net }} {{ open_ohm }} ac={{ open_ohm }}
{% endfor %}
{%- endmacro %}
