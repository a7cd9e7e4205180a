* supply_monitor_iq: current from VDD held at 1.8 V with both flags settled high
* Written by amprect.benches from templates/benches/monitor_hold.sp.j2; edit the template, not this file.

Vdd vdd 0 pwl(0 0 1e-05 1.8)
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

* rise, then hold until the reference and the flags have settled; only the end is written
tran 5e-07 6e-05 5e-05 5e-07
let transients = transients + 1
let simulated = simulated + 6e-05
let idd = -i(vdd)
wrdata iq.dat vdd idd read_ok write_ok
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
.endc
.end
