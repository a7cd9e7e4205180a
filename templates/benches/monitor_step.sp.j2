{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "monitor_step.sp.j2") }}

.param level={{ levels[0] }} rise=0
Vdd vdd 0 pwl(0 0 {rise} {level})
{{ monitor.dut() }}

.control
{{ monitor.start() }}

* slow ramp for the reference values of VREF
alterparam level = {{ ramp_top }}
alterparam rise = {{ ramp_time }}
reset
tran {{ ramp_ceiling }} {{ ramp_time }} 0 {{ ramp_ceiling }}
{{ monitor.count(ramp_time) }}
let vref = v(xdut.vref)
wrdata ramp.dat vdd vref
destroy all

* steps from VDD = 0 V, every node at rest
{%- for level in levels %}
alterparam level = {{ level }}
alterparam rise = {{ rise }}
reset
tran {{ ceiling }} {{ hold }} 0 {{ ceiling }}
{{ monitor.count(hold) }}
let vref = v(xdut.vref)
wrdata step_{{ ("%.1f" % level) | replace(".", "v") }}.dat vdd vref read_ok write_ok
destroy all
{%- endfor %}
{{ monitor.spent() }}
.endc
.end
