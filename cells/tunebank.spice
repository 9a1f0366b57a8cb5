* tunebank: Cvar bank at RFV and Cpar bank at RFP, three binary bits each of repeated LSB branches,
* with the state latch and a driver for the true and the complementary gate of every bit
.subckt tunebank RFP RFV D0 D1 D2 D3 D4 D5 LD EN VDD VSS
XL D0 D1 D2 D3 D4 D5 LD EN q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 VDD VSS latch6
* drivers, each sized for its own load: a G driver for the gates of its bit, a GB driver for
* the Rx current of its off branches
XDG0 q0 g0 VDD VSS inv_buf_1
XDB0 qb0 gb0 VDD VSS inv_buf_2
XDG1 q1 g1 VDD VSS inv_buf_2
XDB1 qb1 gb1 VDD VSS inv_buf_4
XDG2 q2 g2 VDD VSS inv_buf_4
XDB2 qb2 gb2 VDD VSS inv_buf
XDG3 q3 g3 VDD VSS inv_buf_1
XDB3 qb3 gb3 VDD VSS inv_buf_2
XDG4 q4 g4 VDD VSS inv_buf_1
XDB4 qb4 gb4 VDD VSS inv_buf_4
XDG5 q5 g5 VDD VSS inv_buf_1
XDB5 qb5 gb5 VDD VSS inv_buf
* Cvar bank, bits 0 to 2
XV0_0 RFV g0 gb0 VSS branch_var
XV1_0 RFV g1 gb1 VSS branch_var
XV1_1 RFV g1 gb1 VSS branch_var
XV2_0 RFV g2 gb2 VSS branch_var
XV2_1 RFV g2 gb2 VSS branch_var
XV2_2 RFV g2 gb2 VSS branch_var
XV2_3 RFV g2 gb2 VSS branch_var
* Cpar bank, bits 3 to 5
XP3_0 RFP g3 gb3 VSS branch_par
XP4_0 RFP g4 gb4 VSS branch_par
XP4_1 RFP g4 gb4 VSS branch_par
XP5_0 RFP g5 gb5 VSS branch_par
XP5_1 RFP g5 gb5 VSS branch_par
XP5_2 RFP g5 gb5 VSS branch_par
XP5_3 RFP g5 gb5 VSS branch_par
.ends tunebank
