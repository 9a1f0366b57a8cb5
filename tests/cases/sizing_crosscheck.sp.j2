* tpmn with both banks drawn as their bit branches, one code, over the band
vin  rfp 0 dc 0 ac 1
cwire rfp 0 {{ wiring }}

l3   rfp x3  {{ l3 }}
r3   x3  rfv {{ r3 }}

{% for branch in branches %}
rs{{ loop.index }} {{ branch.node }} a{{ loop.index }} {{ branch.series }}
cb{{ loop.index }} a{{ loop.index }} b{{ loop.index }} {{ branch.c }}
{% if branch.on %}rsw{{ loop.index }} b{{ loop.index }} 0 {{ branch.ron }}{% else %}csw{{ loop.index }} b{{ loop.index }} 0 {{ branch.coff }}{% endif %}
{% endfor %}
cplatev rfv 0 {{ plate_var }}
cplatep rfp 0 {{ plate_par }}

r1   rfv p1 {{ r1 }}
l1   p1  0  {{ l1 }}
l2   s1  0  {{ l2 }}
r2   s1  out {{ r2 }}
k1   l1  l2 {{ km }}
c2   out 0 {{ c2 }}
rl   out 0 {{ rl }}

.control
ac lin 11 1.95e9 2.05e9
let iin = -i(vin)
let zin = v(rfp)/iin
let phase_worst = vecmax(abs(cph(zin)))*180/pi
let re_zin = real(zin[5])
let p_in = 0.5*real(v(rfp)[5]*conj(iin[5]))
let p_load = 0.5*mag(v(out)[5])^2/{{ rl }}
print phase_worst re_zin p_in p_load
.endc
.end
