* mirror: 1:1 sg13_lv_nmos current mirror, 4 fingers of 1 um by 4 um a side, a shorted dummy finger at each end
.subckt mirror IN OUT VSS
XMIN IN IN VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XMOUT OUT IN VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XMDL VSS VSS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMDR VSS VSS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
.ends mirror
