* tpmn: lumped Pi match and loaded transformer at one frequency
vin  rfp 0 dc 0 ac 1
cpar rfp 0 {{ cpar }}

l3   rfp x3  {{ l3 }}
r3   x3  rfv {{ r3 }}
cvar rfv 0   {{ cvar }}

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
ac lin 1 {{ freq }} {{ freq }}
let iin = -i(vin)
let zin = v(rfp)/iin
let zx = v(rfv)/i(vpri)
let re_zin = real(zin)
let im_zin = imag(zin)
let re_zx = real(zx)
let im_zx = imag(zx)
let p_in = 0.5*(real(v(rfp))*real(iin) + imag(v(rfp))*imag(iin))
let p_x = 0.5*(real(v(rfv))*real(i(vpri)) + imag(v(rfv))*imag(i(vpri)))
let p_load = 0.5*mag(v(out))^2/{{ rl }}
print re_zin im_zin re_zx im_zx p_in p_x p_load
.endc
.end
