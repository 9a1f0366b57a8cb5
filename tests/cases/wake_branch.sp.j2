* branch_var with its gate driver inv_buf_1, enabled at {{ enable }} s: the quasi-static hold of the wake bench
* against a demodulated RF transient; with network, RF of the branch is RFV of the lumped network driven at RFP
.include {{ header }}
.include {{ branch }}
.include {{ driver }}

vdd vdd 0 dc {vdd}
va a 0 dc 0 pwl(0 0 {{ enable }} 0 {{ enable + edge }} {vdd})
xd a g vdd 0 inv_buf_1
* the bit is coded on, so GB stays at VSS
x1 rf g 0 0 branch_var
{% if network %}
vrfp rfp 0 dc 0 ac 1 sin(0 0 {{ freq }} 0)
cpar rfp 0 {{ cpar }}
l3 rfp l3r {{ l3 }}
r3 l3r rf {{ r3 }}
cvar rf 0 {{ cvar }}
r1 rf p1 {{ r1 }}
l1 p1 0 {{ l1 }}
l2 s1 s2 {{ l2 }}
k12 l1 l2 {{ km }}
r2 s2 out {{ r2 }}
c2 out s1 {{ c2 }}
rl out s1 {{ rl }}
rgnd s1 0 1e-3
{% else %}
vrfp rf 0 dc 0 ac 1
{% endif %}
* holds as the wake bench draws them: a source behind a resistor that is open at 2 GHz
{% for net in holds %}vh{{ loop.index0 }} h{{ loop.index0 }} 0 dc 0
rh{{ loop.index0 }} h{{ loop.index0 }} {{ net }} {{ open_ohm }} ac={{ open_ohm }}
{% endfor %}.end
