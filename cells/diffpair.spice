* diffpair: sg13_lv_nmos differential pair, 4 fingers of 4 um by 0.5 um a side, a shorted dummy finger at each end
.subckt diffpair INP INN DP DN TAIL VSS
XMP DP INP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMN DN INN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMDL TAIL TAIL TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMDR TAIL TAIL TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
.ends diffpair
