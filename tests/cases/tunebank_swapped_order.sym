v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** tunebank: .include cells/tunebank.spice or the extracted netlist of the block"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 40 -120 40 {}
L 4 120 -100 160 -100 {}
L 4 120 -70 160 -70 {}
L 4 120 -40 160 -40 {}
L 4 120 -10 160 -10 {}
L 4 120 20 160 20 {}
L 4 120 50 160 50 {}
L 4 120 80 160 80 {}
L 4 120 110 160 110 {}
L 4 0 -180 0 -140 {}
L 4 0 140 0 180 {}
B 5 -162.5 37.5 -157.5 42.5 {name=RFV dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=RFP dir=inout}
B 5 157.5 -102.5 162.5 -97.5 {name=D0 dir=in}
B 5 157.5 -72.5 162.5 -67.5 {name=D1 dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=D2 dir=in}
B 5 157.5 -12.5 162.5 -7.5 {name=D3 dir=in}
B 5 157.5 17.5 162.5 22.5 {name=D4 dir=in}
B 5 157.5 47.5 162.5 52.5 {name=D5 dir=in}
B 5 157.5 77.5 162.5 82.5 {name=LD dir=in}
B 5 157.5 107.5 162.5 112.5 {name=EN dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 125 -165 0 0 0.2 0.2 {}
T {RFP} -115 -50 0 0 0.2 0.2 {}
T {RFV} -115 30 0 0 0.2 0.2 {}
T {D0} 115 -110 0 1 0.2 0.2 {}
T {D1} 115 -80 0 1 0.2 0.2 {}
T {D2} 115 -50 0 1 0.2 0.2 {}
T {D3} 115 -20 0 1 0.2 0.2 {}
T {D4} 115 10 0 1 0.2 0.2 {}
T {D5} 115 40 0 1 0.2 0.2 {}
T {LD} 115 70 0 1 0.2 0.2 {}
T {EN} 115 100 0 1 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 120 0 0 0.2 0.2 {}
