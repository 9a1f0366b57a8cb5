* rbias: 5 kohm rppd bias resistor, 0.5 um wide
.subckt rbias R1 R2 B
XR1 R1 R2 B rppd w=0.5u l=9.345u b=0
.ends rbias
