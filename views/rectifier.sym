v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist rectifier"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 -50 20 {}
L 4 50 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RFN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VOUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.25 0.25 {}
T {RFP} -45 -27.5 0 0 0.2 0.2 {}
T {RFN} -45 12.5 0 0 0.2 0.2 {}
T {VOUT} 45 -7.5 0 1 0.2 0.2 {}
T {VSS} -12.5 20 0 0 0.2 0.2 {}
