* supply_monitor_startup: lowest VDD with a flag high, VDD rising from 0 to 2.0 V in 0.1, 3 and 100 us
* Written by amprect.benches from templates/benches/monitor_startup.sp.j2; edit the template, not this file.

.param rise=1e-07
Vdd vdd 0 pwl(0 0 {rise} 2.0)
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

* one transient for each rise time, from VDD = 0 V with every node at rest
alterparam rise = 1e-07
reset
tran 2e-07 3.01e-05 0 2e-07
let transients = transients + 1
let simulated = simulated + 3.01e-05
wrdata startup_1.dat vdd read_ok write_ok
destroy all
alterparam rise = 3e-06
reset
tran 2e-07 3.3e-05 0 2e-07
let transients = transients + 1
let simulated = simulated + 3.3e-05
wrdata startup_2.dat vdd read_ok write_ok
destroy all
alterparam rise = 0.0001
reset
tran 2e-07 0.00013 0 2e-07
let transients = transients + 1
let simulated = simulated + 0.00013
wrdata startup_3.dat vdd read_ok write_ok
destroy all
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
.endc
.end
