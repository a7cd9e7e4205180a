* supply_monitor_step: VREF settling and flags after 40 ns steps of VDD from 0 V, against a slow ramp
* Written by amprect.benches from templates/benches/monitor_step.sp.j2; edit the template, not this file.

.param level=0.9 rise=0
Vdd vdd 0 pwl(0 0 {rise} {level})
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

* slow ramp for the reference values of VREF
alterparam level = 2.05
alterparam rise = 0.005125
reset
tran 1e-05 0.005125 0 1e-05
let transients = transients + 1
let simulated = simulated + 0.005125
let vref = v(xdut.vref)
wrdata ramp.dat vdd vref
destroy all

* steps from VDD = 0 V, every node at rest
alterparam level = 0.9
alterparam rise = 4e-08
reset
tran 2e-07 4e-05 0 2e-07
let transients = transients + 1
let simulated = simulated + 4e-05
let vref = v(xdut.vref)
wrdata step_0v9.dat vdd vref read_ok write_ok
destroy all
alterparam level = 1.2
alterparam rise = 4e-08
reset
tran 2e-07 4e-05 0 2e-07
let transients = transients + 1
let simulated = simulated + 4e-05
let vref = v(xdut.vref)
wrdata step_1v2.dat vdd vref read_ok write_ok
destroy all
alterparam level = 1.7
alterparam rise = 4e-08
reset
tran 2e-07 4e-05 0 2e-07
let transients = transients + 1
let simulated = simulated + 4e-05
let vref = v(xdut.vref)
wrdata step_1v7.dat vdd vref read_ok write_ok
destroy all
alterparam level = 2.0
alterparam rise = 4e-08
reset
tran 2e-07 4e-05 0 2e-07
let transients = transients + 1
let simulated = simulated + 4e-05
let vref = v(xdut.vref)
wrdata step_2v0.dat vdd vref read_ok write_ok
destroy all
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
.endc
.end
