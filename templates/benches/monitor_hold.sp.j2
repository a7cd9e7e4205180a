{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "monitor_hold.sp.j2") }}

Vdd vdd 0 pwl(0 0 {{ rise }} {{ level }})
{{ monitor.dut() }}

.control
{{ monitor.start() }}

* rise, then hold until the reference and the flags have settled; only the end is written
tran {{ ceiling }} {{ stop }} {{ window_start }} {{ ceiling }}
{{ monitor.count(stop) }}
{%- if stress %}

* terminal voltages of every MOS of the schematic
{%- for device in devices %}
let {{ device.name }}_gs = {{ device.g }} - {{ device.s }}
let {{ device.name }}_gd = {{ device.g }} - {{ device.d }}
let {{ device.name }}_ds = {{ device.d }} - {{ device.s }}
{%- endfor %}
wrdata {{ file }} vdd{% for device in devices %} {{ device.name }}_gs {{ device.name }}_gd {{ device.name }}_ds{% endfor %}
{%- else %}
let idd = -i(vdd)
wrdata {{ file }} vdd idd read_ok write_ok
{%- endif %}
{{ monitor.spent() }}
.endc
.end
