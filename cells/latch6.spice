* latch6: six static latches, transparent while LD is high, outputs gated by EN
.subckt latch6 D0 D1 D2 D3 D4 D5 LD EN G0 G1 G2 G3 G4 G5 GB0 GB1 GB2 GB3 GB4 GB5 VDD VSS
* ldb, ldp and enb for every bit
XMLN1 ldb LD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLP1 ldb LD VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMLN2 ldp ldb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLP2 ldp ldb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMEN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP enb EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* bit 0
XMIN0A dn0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN0B qb0 ldp dn0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP0A dp0 D0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMIP0B qb0 ldb dp0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFN0A qb0 ldb fn0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN0B fn0 q0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP0A qb0 ldp fp0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFP0B fp0 q0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMQN0 q0 qb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP0 q0 qb0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGN0A G0 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN0B G0 qb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGP0A G0 enb gp0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGP0B gp0 qb0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHN0A GB0 q0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN0B GB0 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP0A hp0 q0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHP0B GB0 enb hp0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* bit 1
XMIN1A dn1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN1B qb1 ldp dn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP1A dp1 D1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMIP1B qb1 ldb dp1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFN1A qb1 ldb fn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN1B fn1 q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP1A qb1 ldp fp1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFP1B fp1 q1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMQN1 q1 qb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP1 q1 qb1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGN1A G1 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN1B G1 qb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGP1A G1 enb gp1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGP1B gp1 qb1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHN1A GB1 q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN1B GB1 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP1A hp1 q1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHP1B GB1 enb hp1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* bit 2
XMIN2A dn2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN2B qb2 ldp dn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP2A dp2 D2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMIP2B qb2 ldb dp2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFN2A qb2 ldb fn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN2B fn2 q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP2A qb2 ldp fp2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFP2B fp2 q2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMQN2 q2 qb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP2 q2 qb2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGN2A G2 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN2B G2 qb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGP2A G2 enb gp2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGP2B gp2 qb2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHN2A GB2 q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN2B GB2 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP2A hp2 q2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHP2B GB2 enb hp2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* bit 3
XMIN3A dn3 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN3B qb3 ldp dn3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP3A dp3 D3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMIP3B qb3 ldb dp3 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFN3A qb3 ldb fn3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN3B fn3 q3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP3A qb3 ldp fp3 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFP3B fp3 q3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMQN3 q3 qb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP3 q3 qb3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGN3A G3 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN3B G3 qb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGP3A G3 enb gp3 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGP3B gp3 qb3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHN3A GB3 q3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN3B GB3 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP3A hp3 q3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHP3B GB3 enb hp3 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* bit 4
XMIN4A dn4 D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN4B qb4 ldp dn4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP4A dp4 D4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMIP4B qb4 ldb dp4 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFN4A qb4 ldb fn4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN4B fn4 q4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP4A qb4 ldp fp4 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFP4B fp4 q4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMQN4 q4 qb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP4 q4 qb4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGN4A G4 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN4B G4 qb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGP4A G4 enb gp4 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGP4B gp4 qb4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHN4A GB4 q4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN4B GB4 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP4A hp4 q4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHP4B GB4 enb hp4 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* bit 5
XMIN5A dn5 D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN5B qb5 ldp dn5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP5A dp5 D5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMIP5B qb5 ldb dp5 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFN5A qb5 ldb fn5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN5B fn5 q5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFP5A qb5 ldp fp5 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMFP5B fp5 q5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMQN5 q5 qb5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP5 q5 qb5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGN5A G5 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGN5B G5 qb5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGP5A G5 enb gp5 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGP5B gp5 qb5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHN5A GB5 q5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN5B GB5 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP5A hp5 q5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMHP5B GB5 enb hp5 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends latch6
