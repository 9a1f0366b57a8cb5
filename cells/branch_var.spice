* branch_var: Cvar LSB branch, 15 cap_cmim units of 12 um from RF to X, 1420 um switch from X to VSS in three rows of 48, 48 and 46 fingers, Rbias 2 kohm, Cbias of ten units from the gate to VSS, Rx and Rx2 of 15 kohm
.subckt branch_var RF G GB VSS
XC1 RF X cap_cmim w=12u l=12u
XC2 RF X cap_cmim w=12u l=12u
XC3 RF X cap_cmim w=12u l=12u
XC4 RF X cap_cmim w=12u l=12u
XC5 RF X cap_cmim w=12u l=12u
XC6 RF X cap_cmim w=12u l=12u
XC7 RF X cap_cmim w=12u l=12u
XC8 RF X cap_cmim w=12u l=12u
XC9 RF X cap_cmim w=12u l=12u
XC10 RF X cap_cmim w=12u l=12u
XC11 RF X cap_cmim w=12u l=12u
XC12 RF X cap_cmim w=12u l=12u
XC13 RF X cap_cmim w=12u l=12u
XC14 RF X cap_cmim w=12u l=12u
XC15 RF X cap_cmim w=12u l=12u
XM1 X GATE VSS VSS sg13_lv_nmos w=480u l=0.13u ng=48
XM2 X GATE VSS VSS sg13_lv_nmos w=480u l=0.13u ng=48
XM3 X GATE VSS VSS sg13_lv_nmos w=460u l=0.13u ng=46
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMD5 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMD6 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XCB1 VSS GATE cap_cmim w=12u l=12u
XCB2 VSS GATE cap_cmim w=12u l=12u
XCB3 VSS GATE cap_cmim w=12u l=12u
XCB4 VSS GATE cap_cmim w=12u l=12u
XCB5 VSS GATE cap_cmim w=12u l=12u
XCB6 VSS GATE cap_cmim w=12u l=12u
XCB7 VSS GATE cap_cmim w=12u l=12u
XCB8 VSS GATE cap_cmim w=12u l=12u
XCB9 VSS GATE cap_cmim w=12u l=12u
XCB10 VSS GATE cap_cmim w=12u l=12u
XRB G GATE VSS rppd w=0.5u l=3.575u b=0
XRX1 GB RX1 VSS rppd w=0.5u l=9.345u b=0
XRX2 RX1 RX2 VSS rppd w=0.5u l=9.345u b=0
XRX3 RX2 X VSS rppd w=0.5u l=9.345u b=0
XRY1 VSS RY1 VSS rppd w=0.5u l=9.345u b=0
XRY2 RY1 RY2 VSS rppd w=0.5u l=9.345u b=0
XRY3 RY2 X VSS rppd w=0.5u l=9.345u b=0
.ends branch_var
