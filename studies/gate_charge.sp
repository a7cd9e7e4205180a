* gate_charge: gate current of the stage switches at the 1 MOhm point (rail 0.5 V, node midpoint 0.29 V, swing 0.34 V)
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
Vn1 n1 0 sin(0.29 0.34 880e6)
Vn2 n2 0 sin(0.29 -0.34 880e6)
Vhi hi 0 0.5
* nfet: drain n1, gate n2, source and body LO = 0; pfet: drain n1, gate n2, source and body HI
Xn n1 gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp n1 gp hi hi sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vgn n2 gn 0
Vgp n2 gp 0
.control
set num_threads=1
tran 1e-12 6e-9 2e-9
let in = i(Vgn)
let ip = i(Vgp)
let rn = sqrt(mean(in*in))
let rp = sqrt(mean(ip*ip))
let cn = rn*sqrt(2)/(2*3.14159265*880e6*0.34)
let cp = rp*sqrt(2)/(2*3.14159265*880e6*0.34)
echo "n_farads_per_um = $&cn"
echo "p_farads_per_um = $&cp"
.endc
.end
