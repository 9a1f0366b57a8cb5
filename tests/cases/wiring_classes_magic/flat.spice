* written by hand for tests/test_wiring_classes.py in the form of Magic's ext2spice output

.subckt flat label0x label1x label2x
R0 label2x label2x.n0 0.004
R1 label2x.n0 label2x.t0 0.0005
R2 label2x.t0 label2x.t2 0.02
R3 label2x.t1 label2x.t0 0.0015
R4 label2x.n0 label2x.t3 0.01
R5 label2x.t3 label2x.t1 0.002
R6 label3x.t0 label3x.t1 0.05
R7 label4x.t0 label4x.t1 0.07
.ends
