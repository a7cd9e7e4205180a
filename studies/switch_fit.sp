* switch_fit: DC sweeps of a 1/0.15 um nfet_01v8 and pfet_01v8 at tt, for the stage model of amprect.sizing
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
Xn nd ng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp pd pg 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vnd nd 0 0.05
Vng ng 0 0
Vpd pd 0 -0.05
Vpg pg 0 0
.control
set num_threads=1
set wr_singlescale
dc Vng 0 1.8 0.02
let current = -i(Vnd)
wrdata n_linear.dat current
alter Vnd dc=0.9
dc Vng 0 1.8 0.02
let current = -i(Vnd)
wrdata n_saturated.dat current
dc Vpg 0 -1.8 -0.02
let current = i(Vpd)
wrdata p_linear.dat current
alter Vpd dc=-0.9
dc Vpg 0 -1.8 -0.02
let current = i(Vpd)
wrdata p_saturated.dat current
.endc
.end
