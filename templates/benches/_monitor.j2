{% macro head(name, title, template) -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/{{ template }}; edit the template, not this file.
{%- endmacro %}

{% macro dut() -%}
Xdut vdd 0 read_ok write_ok supply_monitor
.option method=gear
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
