{% macro head(name, title, template) -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/{{ template }}; edit the template, not this file.
{%- endmacro %}

{% macro dut() -%}
Xdut vdd 0 read_ok write_ok supply_monitor
.option method=gear
* The kit's res_xhigh_po body passes through zero ohms near 80 V across a segment, which gives the DC
* solution a false root with the taps near 84 and 135 V. Starting the divider at 0 V keeps the solver off it.
.nodeset v(xdut.tap_read)=0 v(xdut.tap_write)=0 v(xdut.hyst_read)=0 v(xdut.hyst_write)=0
{%- endmacro %}

{% macro start() -%}
set num_threads=1
set wr_singlescale
set wr_vecnames
let transients = 0
let simulated = 0
{%- endmacro %}

{% macro count(stop, indent="") -%}
{{ indent }}let transients = transients + 1
{{ indent }}let simulated = simulated + {{ stop }}
{%- endmacro %}

{% macro spent() -%}
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
{%- endmacro %}
