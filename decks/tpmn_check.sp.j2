* tpmn: Pi match and loaded transformer, banks drawn as their branches
vin  rfp 0 dc 0 ac 1

l3   rfp x3  {{ l3 }}
r3   x3  rfv {{ r3 }}

{% for branch in branches %}{% set i = loop.index %}
{%- if branch.get("series") %}
rs{{ i }} {{ branch.node }} a{{ i }} {{ branch.series }}
cb{{ i }} a{{ i }} b{{ i }} {{ branch.c }}
{%- else %}
cb{{ i }} {{ branch.node }} b{{ i }} {{ branch.c }}
{%- endif %}
{%- if branch.get("ron") %}
rsw{{ i }} b{{ i }} 0 {{ branch.ron }}
{%- elif branch.get("coff") %}
csw{{ i }} b{{ i }} 0 {{ branch.coff }}
{%- else %}
vsw{{ i }} b{{ i }} 0 dc 0
{%- endif %}
{% endfor %}
* primary current probe
vpri rfv x1 dc 0
r1   x1  p1 {{ r1 }}
l1   p1  0  {{ l1 }}
l2   s1  0  {{ l2 }}
r2   s1  out {{ r2 }}
k1   l1  l2 {{ km }}

c2   out 0 {{ c2 }}
rl   out 0 {{ rl }}

.control
ac lin {{ points }} {{ fstart }} {{ fstop }}
let iin = -i(vin)
let zin = v(rfp)/iin
let zx = v(rfv)/i(vpri)
let phase_worst = vecmax(abs(cph(zin)))*180/pi
let re_zin = real(zin[{{ index }}])
let im_zin = imag(zin[{{ index }}])
let re_zx = real(zx[{{ index }}])
let im_zx = imag(zx[{{ index }}])
let p_in = 0.5*real(v(rfp)[{{ index }}]*conj(iin[{{ index }}]))
let p_x = 0.5*real(v(rfv)[{{ index }}]*conj(i(vpri)[{{ index }}]))
let p_load = 0.5*mag(v(out)[{{ index }}])^2/{{ rl }}
print phase_worst re_zin im_zin re_zx im_zx p_in p_x p_load
.endc
.end
