* cmim_unit: one 10 x 10 um cap_cmim
.subckt cmim_unit T B
XC1 T B cap_cmim w=10u l=10u
.ends cmim_unit
