* cmim_array: 10 x 10 um cap_cmim units, bits of 1, 2 and 4 units on a common bottom plate C
.subckt cmim_array T0 T1 T2 C
XC0_0 T0 C cap_cmim w=10u l=10u
XC1_0 T1 C cap_cmim w=10u l=10u
XC1_1 T1 C cap_cmim w=10u l=10u
XC2_0 T2 C cap_cmim w=10u l=10u
XC2_1 T2 C cap_cmim w=10u l=10u
XC2_2 T2 C cap_cmim w=10u l=10u
XC2_3 T2 C cap_cmim w=10u l=10u
.ends cmim_array
