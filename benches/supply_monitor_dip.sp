* supply_monitor_dip: flags through 40 ns falls of VDD from 1.8 V to 1.3 V (held 20 us) and to 0.6 V (held 10 us) and back
* Written by amprect.benches from templates/benches/monitor_dip.sp.j2; edit the template, not this file.

.param low=1.3 hold=2e-05
.param fall=1e-06 bottom={fall + 4e-08} back={bottom + hold} again={back + 4e-08}
Vdd vdd 0 pwl(0 1.8 {fall} 1.8 {bottom} {low} {back} {low} {again} 1.8)
Xdut vdd 0 read_ok write_ok supply_monitor
.option method=gear
* The kit's res_xhigh_po body passes through zero ohms near 80 V across a segment, which gives the DC
* solution a false root with the taps near 84 and 135 V. Starting the divider at 0 V keeps the solver off it.
.nodeset v(xdut.tap_read)=0 v(xdut.tap_write)=0 v(xdut.hyst_read)=0 v(xdut.hyst_write)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let transients = 0
let simulated = 0

* each dip from the operating point at 1.8 V, where both flags are settled high
alterparam low = 1.3
alterparam hold = 2e-05
reset
tran 5e-08 6.108e-05 0 5e-08
let transients = transients + 1
let simulated = simulated + 6.108e-05
let vref = v(xdut.vref)
wrdata dip_1v3.dat vdd vref read_ok write_ok
destroy all
alterparam low = 0.6
alterparam hold = 1e-05
reset
tran 5e-08 5.108e-05 0 5e-08
let transients = transients + 1
let simulated = simulated + 5.108e-05
let vref = v(xdut.vref)
wrdata dip_0v6.dat vdd vref read_ok write_ok
destroy all
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
.endc
.end
