{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "monitor_dip.sp.j2") }}

.param low={{ dips[0].level }} hold={{ dips[0].hold }}
.param fall={{ settle }} bottom={fall + {{ edge }}} back={bottom + hold} again={back + {{ edge }}}
Vdd vdd 0 pwl(0 {{ top }} {fall} {{ top }} {bottom} {low} {back} {low} {again} {{ top }})
{{ monitor.dut() }}

.control
{{ monitor.start() }}

* each dip from the operating point at {{ top }} V, where both flags are settled high
{%- for dip in dips %}
alterparam low = {{ dip.level }}
alterparam hold = {{ dip.hold }}
reset
{%- set stop = "%g" % (settle + 2 * edge + dip.hold + after) %}
tran {{ ceiling }} {{ stop }} 0 {{ ceiling }}
{{ monitor.count(stop) }}
let vref = v(xdut.vref)
wrdata dip_{{ ("%.1f" % dip.level) | replace(".", "v") }}.dat vdd vref read_ok write_ok
destroy all
{%- endfor %}
{{ monitor.spent() }}
.endc
.end
