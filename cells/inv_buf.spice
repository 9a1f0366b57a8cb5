* inv_buf: two inverters, the second sized for the gate network of the Cvar MSB
.subckt inv_buf A Y VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 Y mid VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
XMP2 Y mid VDD VDD sg13_lv_pmos w=45.6u l=0.2u ng=8
.ends inv_buf
