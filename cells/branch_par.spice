* branch_par: Cpar LSB branch, 3 cap_cmim units of 12 um from RF to X, 300 um switch from X to VSS in one row of 30 fingers, Rbias 2 kohm, Cbias of two units from the gate to VSS, Rx and Rx2 of 15 kohm
.subckt branch_par RF G GB VSS
XC1 RF X cap_cmim w=12u l=12u
XC2 RF X cap_cmim w=12u l=12u
XC3 RF X cap_cmim w=12u l=12u
XM1 X GATE VSS VSS sg13_lv_nmos w=300u l=0.13u ng=30
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XCB1 VSS GATE cap_cmim w=12u l=12u
XCB2 VSS GATE cap_cmim w=12u l=12u
XRB G GATE VSS rppd w=0.5u l=3.575u b=0
XRX1 GB RX1 VSS rppd w=0.5u l=9.345u b=0
XRX2 RX1 RX2 VSS rppd w=0.5u l=9.345u b=0
XRX3 RX2 X VSS rppd w=0.5u l=9.345u b=0
XRY1 VSS RY1 VSS rppd w=0.5u l=9.345u b=0
XRY2 RY1 RY2 VSS rppd w=0.5u l=9.345u b=0
XRY3 RY2 X VSS rppd w=0.5u l=9.345u b=0
.ends branch_par
