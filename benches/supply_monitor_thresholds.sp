* supply_monitor_thresholds: flag thresholds and VREF on a ramp of VDD from 0 to 2.0 V in 5 ms and back
* Written by amprect.benches from templates/benches/monitor_ramp.sp.j2; edit the template, not this file.

.param ramp_time=0.005
.csparam ramp_time = {ramp_time}
Vdd vdd 0 pwl(0 0 {ramp_time} 2.0 {2*ramp_time} 0)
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

* up to the top and back down, one transient
let stop = 2*ramp_time
tran 1e-05 $&stop 0 1e-05
let transients = transients + 1
let simulated = simulated + stop
let vref = v(xdut.vref)
wrdata thresholds.dat vdd read_ok write_ok vref
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
.endc
.end
