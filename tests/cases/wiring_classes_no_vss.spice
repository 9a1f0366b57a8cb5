* tunebank, written by hand for tests/test_wiring_classes.py: no resistor on VSS
.subckt tunebank RFP RFV VSS
X0 xv0_0_x__label3xt0 xv0_0_gate__label5xt0 VSS__label2xt0 VSS__label2xt1 sg13_lv_nmos w=10u l=0.13u pre_layout=0
X1 xp3_0_x__label4xt0 xp3_0_gate VSS__label2xt2 VSS__label2xt1 sg13_lv_nmos w=10u l=0.13u pre_layout=0
X2 RFV__label1xt0 xv0_0_x__label3xt1 cap_cmim l=12u w=12u
X3 RFP__label0xt0 xp3_0_x__label4xt1 cap_cmim l=12u w=12u
X4 VSS__label2xt3 xv0_0_gate__label5xt1 cap_cmim l=12u w=12u
X5 plate__label6xt0 xv0_0_x__label3xt2 cap_cmim l=12u w=12u
X6 xv0_0_gate__label5xt0 xp3_0_gate
+ VSS__label2xt2 rppd l=9u w=0.5u
Rw0 RFV RFV__label1xt0 0.2
Rw1 RFP RFP__label0xt0 0.3
Rw2 xv0_0_x__label3xt0 xv0_0_x__label3xt1 0.05
Rw3 xv0_0_x__label3xt1 xv0_0_x 0.06
Rw4 xp3_0_x__label4xt0 xp3_0_x__label4xt1 0.07
Rw9 plate__label6xt0 plate__label6xt1 0.4
Rw10 xv0_0_gate__label5xt0 xv0_0_gate__label5xt1 3
Cw0 RFV__label1xt0 VSS__label2xt3 1e-15
Cw1 net_1_2 VSS 1e-16
Rfloat0 net_1_2 0 1e15
.ends tunebank
