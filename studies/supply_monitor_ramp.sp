* supply_monitor_ramp: first look at the monitor on the schematic, slow ramp 0 to 2.0 V and back at tt, 27 C
* python -m amprect.sizing.supply_monitor --netlist build/study_monitor/supply_monitor.spice, which also
* writes models.spice from $PDK_ROOT, then cd build/study_monitor && ngspice -b ../../studies/supply_monitor_ramp.sp
.include models.spice
.include supply_monitor.spice
.param ramp=2e-3
Vdd vdd 0 pwl(0 0 {ramp} 2.0 {2*ramp} 0)
Xdut vdd 0 read_ok write_ok supply_monitor
.temp 27
.option method=gear
.control
set num_threads=1
tran 5e-6 4e-3
* VDD equals 1000 V/s times the time on the way up; flags read against 0.4 V once VDD passes 0.5 V
meas tran read_rise_ms when v(read_ok)=0.4 rise=1 from=0.5e-3
meas tran write_rise_ms when v(write_ok)=0.4 rise=1 from=0.5e-3
meas tran read_fall_ms when v(read_ok)=0.4 fall=1 from=2e-3
meas tran write_fall_ms when v(write_ok)=0.4 fall=1 from=2e-3
meas tran vref_0v8 find v(xdut.vref) when v(vdd)=0.8 rise=1
meas tran vref_0v9 find v(xdut.vref) when v(vdd)=0.9 rise=1
meas tran vref_1v8 find v(xdut.vref) when v(vdd)=1.8 rise=1
meas tran idd_1v8 find i(vdd) when v(vdd)=1.8 rise=1
meas tran ready_ms when v(xdut.ready)=0.4 rise=1
.endc
.end
