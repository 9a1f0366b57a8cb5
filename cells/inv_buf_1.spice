* inv_buf_1: inv_buf with 1 output finger, for a driver of tunebank with a lighter load
.subckt inv_buf_1 A Y VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 Y mid VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1
XMP2 Y mid VDD VDD sg13_lv_pmos w=5.7u l=0.2u ng=1
.ends inv_buf_1
