switch resistance of the stage's nfet and pfet at tt, small drain voltage, full gate drive
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
Xn nd ng 0 0 sky130_fd_pr__nfet_01v8 w={n_width} l=0.15
Xp pd pg 0 0 sky130_fd_pr__pfet_01v8 w={p_width} l=0.15
Vnd nd 0 0.05
Vng ng 0 1.8
Vpd pd 0 -0.05
Vpg pg 0 -1.8
.control
set num_threads=1
op
let n_switch_ohms = 0.05 / (-i(Vnd))
let p_switch_ohms = 0.05 / i(Vpd)
print n_switch_ohms p_switch_ohms
.endc
.end
