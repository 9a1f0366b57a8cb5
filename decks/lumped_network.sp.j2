{#- the lumped network around the bank: L3 from RFP to RFV, the transformer at RFV, C2 and RL on its secondary -#}
{% macro network(l1, l2, r1, r2, km, c2, rl, l3, r3) -%}
l3  rfp x3  {{ l3 }}
r3  x3  rfv {{ r3 }}
r1  rfv p1  {{ r1 }}
l1  p1  0   {{ l1 }}
l2  s1  0   {{ l2 }}
r2  s1  out {{ r2 }}
k1  l1  l2  {{ km }}
c2  out 0   {{ c2 }}
rl  out 0   {{ rl }}
{%- endmacro %}
