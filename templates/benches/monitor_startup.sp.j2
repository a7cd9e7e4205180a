{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "monitor_startup.sp.j2") }}

.param rise={{ rises[0] }}
Vdd vdd 0 pwl(0 0 {rise} {{ top }})
{{ monitor.dut() }}

.control
{{ monitor.start() }}

* one transient for each rise time, from VDD = 0 V with every node at rest
{%- for rise in rises %}
alterparam rise = {{ rise }}
reset
tran {{ ceiling }} {{ "%g" % (rise + hold) }} 0 {{ ceiling }}
{{ monitor.count("%g" % (rise + hold)) }}
wrdata startup_{{ loop.index }}.dat vdd read_ok write_ok
destroy all
{%- endfor %}
{{ monitor.spent() }}
.endc
.end
