* nsw row of 4 fingers of 20 um drawn short: 60 um where the layout has 80 um, which LVS must refuse
.subckt nsw_4x20 D G S B
XM1 D G S B sg13_lv_nmos w=60u l=0.13u ng=4
XMDL S S S B sg13_lv_nmos w=20u l=0.13u ng=1
XMDR S S S B sg13_lv_nmos w=20u l=0.13u ng=1
.ends nsw_4x20
