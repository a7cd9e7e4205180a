v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -20 320 -20 {lab=rf_p}
N 260 20 320 20 {lab=rf_n}
N 480 0 620 0 {lab=dc_out}
C {rectifier.sym} 400 0 0 0 {name=x1}
C {devices/vsource.sym} 200 10 0 0 {name=VP value="sin(0 0.5 915e6)" savecurrent=false}
C {devices/vsource.sym} 260 50 0 0 {name=VN value="sin(0 0.5 915e6 0 0 180)" savecurrent=false}
C {devices/res.sym} 560 30 0 0 {name=RL value=1Meg footprint=1206 device=resistor m=1}
C {devices/capa.sym} 620 30 0 0 {name=CL m=1 value=10p footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 200 40 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 260 80 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 400 60 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 560 60 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} 620 60 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 320 -20 0 0 {name=p1 sig_type=std_logic lab=rf_p}
C {devices/lab_pin.sym} 320 20 0 0 {name=p2 sig_type=std_logic lab=rf_n}
C {devices/lab_pin.sym} 480 0 0 1 {name=p3 sig_type=std_logic lab=dc_out}
