v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist supply_monitor"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 -20 90 -20 {}
L 4 60 20 90 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=READ_OK dir=out}
B 5 87.5 17.5 92.5 22.5 {name=WRITE_OK dir=out}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.25 0.25 {}
T {VDD} -12.5 -37.5 0 0 0.2 0.2 {}
T {VSS} -12.5 20 0 0 0.2 0.2 {}
T {READ_OK} 55 -27.5 0 1 0.2 0.2 {}
T {WRITE_OK} 55 12.5 0 1 0.2 0.2 {}
