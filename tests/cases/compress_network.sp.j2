* branch_par in the lumped network: a full transient of the network, and the port drive of the compress method
.include {{ header }}
.include {{ netlist }}

vdd vdd 0 dc {vdd}

* network: source of resistance Rs at RFP, Cpar, L3, Cvar and the loaded transformer
vemf emf 0 dc 0 sin(0 {{ emf }} {{ freq }} 0)
rs emf rfp {{ rs }}
xnet rfp 0 vdd 0 {{ cell }}
cpar rfp 0 {{ cpar }}
l3 rfp l3r {{ l3 }}
r3 l3r rfv {{ r3 }}
cvar rfv 0 {{ cvar }}
r1 rfv p1 {{ r1 }}
l1 p1 0 {{ l1 }}
l2 s1 s2 {{ l2 }}
k12 l1 l2 {{ km }}
r2 s2 out {{ r2 }}
c2 out s1 {{ c2 }}
rl out s1 {{ rl }}
rgnd s1 0 1e-3

* method: the same branch driven at RFP by a voltage source of the small-signal amplitude
vport port 0 dc 0 sin(0 {{ vport }} {{ freq }} 0)
xport port 0 vdd 0 {{ cell }}

.control
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize v(out) v(s1) v(port) i(vport) v(rfp)
set wr_singlescale
set wr_vecnames
wrdata {{ data }} v(out) v(s1) v(port) i(vport) v(rfp)
.endc
.end
