* inv_buf_2: inv_buf with 2 output fingers, for a driver of tunebank with a lighter load
.subckt inv_buf_2 A Y VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 Y mid VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMP2 Y mid VDD VDD sg13_lv_pmos w=11.4u l=0.2u ng=2
.ends inv_buf_2
