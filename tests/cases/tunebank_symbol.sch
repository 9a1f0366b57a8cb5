v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tunebank.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -160 -40 0 0 {name=p1 lab=RFP}
C {lab_pin.sym} -160 40 0 0 {name=p2 lab=RFV}
C {lab_pin.sym} 160 -100 0 1 {name=p3 lab=D0}
C {lab_pin.sym} 160 -70 0 1 {name=p4 lab=D1}
C {lab_pin.sym} 160 -40 0 1 {name=p5 lab=D2}
C {lab_pin.sym} 160 -10 0 1 {name=p6 lab=D3}
C {lab_pin.sym} 160 20 0 1 {name=p7 lab=D4}
C {lab_pin.sym} 160 50 0 1 {name=p8 lab=D5}
C {lab_pin.sym} 160 80 0 1 {name=p9 lab=LD}
C {lab_pin.sym} 160 110 0 1 {name=p10 lab=EN}
C {lab_pin.sym} 0 -180 0 0 {name=p11 lab=VDD}
C {lab_pin.sym} 0 180 0 0 {name=p12 lab=VSS}
