* nsw: sg13_lv_nmos switch, 10 fingers of 10 um, a shorted dummy finger at each end
.subckt nsw D G S B
XM1 D G S B sg13_lv_nmos w=100u l=0.13u ng=10
XMDL S S S B sg13_lv_nmos w=10u l=0.13u ng=1
XMDR S S S B sg13_lv_nmos w=10u l=0.13u ng=1
.ends nsw
