* nsw: sg13_lv_nmos switch, 20 fingers of 5 um, a shorted dummy finger at each end
.subckt nsw D G S B
XM1 D G S B sg13_lv_nmos w=100u l=0.13u ng=20
XMDL S S S B sg13_lv_nmos w=5u l=0.13u ng=1
XMDR S S S B sg13_lv_nmos w=5u l=0.13u ng=1
.ends nsw
