{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "monitor_ramp.sp.j2") }}

.param ramp_time={{ ramp_time }}
.csparam ramp_time = {ramp_time}
Vdd vdd 0 pwl(0 0 {ramp_time} {{ top }} {2*ramp_time} 0)
{{ monitor.dut() }}

.control
{{ monitor.start() }}

* up to the top and back down, one transient
let stop = 2*ramp_time
tran {{ ceiling }} $&stop 0 {{ ceiling }}
{{ monitor.count("stop") }}
let vref = v(xdut.vref)
wrdata {{ file }} vdd read_ok write_ok vref
{{ monitor.spent() }}
.endc
.end
