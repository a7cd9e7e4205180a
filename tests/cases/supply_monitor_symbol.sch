v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -80 200 -30 {lab=vdd}
N 200 -80 400 -80 {lab=vdd}
N 400 -80 400 -60 {lab=vdd}
C {supply_monitor.sym} 400 0 0 0 {name=x1}
C {devices/vsource.sym} 200 0 0 0 {name=VSUP value=1.8 savecurrent=false}
C {devices/gnd.sym} 200 30 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 400 60 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 200 -80 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 490 -20 0 1 {name=p2 sig_type=std_logic lab=read_ok}
C {devices/lab_pin.sym} 490 20 0 1 {name=p3 sig_type=std_logic lab=write_ok}
