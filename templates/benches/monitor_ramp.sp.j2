{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "monitor_ramp.sp.j2") }}

Vdd vdd 0 pwl(0 0 {{ ramp_time }} {{ top }} {{ 2 * ramp_time }} 0)
{{ monitor.dut() }}

.control
{{ monitor.start() }}

* up to the top and back down, one transient
tran {{ ceiling }} {{ 2 * ramp_time }} 0 {{ ceiling }}
{{ monitor.count(2 * ramp_time) }}
let vref = v(xdut.vref)
wrdata {{ file }} vdd read_ok write_ok vref
{{ monitor.spent() }}
.endc
.end
