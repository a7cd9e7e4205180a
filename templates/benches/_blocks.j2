{% macro source(load, amp, vout_ic, vmid_ic, hold=none, inner=[]) -%}
.param {% if amp is not none %}amp={{ amp }} {% endif %}vout_ic={{ vout_ic }} vmid_ic={{ vmid_ic }}{% if hold is not none %} release=1{% endif %} freq=880e6
{%- for param, node, start in inner %}
.param {{ param }}={{ start }}
{%- endfor %}
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 {{ load }}
{%- if hold is not none %}
Shold vout hold hold_on 0 hold_switch
Vhold hold 0 {{ hold }}
Vhold_on hold_on 0 pwl(0 1 {release} 1 {release + 1e-9} 0)
.model hold_switch sw vt=0.5 vh=0.2 ron=1e3 roff=1e12
{%- endif %}
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic}{% for param, node, start in inner %} v({{ node }})={{ '{' }}{{ param }}{{ '}' }}{% endfor %}
.option method=gear rshunt=1e12
{%- endmacro %}

{% macro transient(indent, extra=[]) -%}
{{ indent }}alterparam amp = $&amp
{%- for param in extra %}
{{ indent }}alterparam {{ param }} = $&{{ param }}
{%- endfor %}
{{ indent }}alterparam vout_ic = $&vout_next
{{ indent }}alterparam vmid_ic = $&vmid_next
{{ indent }}reset
{{ indent }}let tstep = period/64
{{ indent }}let tstart = run_time - tail
{{ indent }}tran $&tstep $&run_time $&tstart $&ceiling
{%- endmacro %}

{% macro settle(indent, periods, skip=1) -%}
{{ indent }}* absorbed power and energies per period, on the uniform grid of 64 samples a period; the
{{ indent }}* last period before the stop time is left out, because its final steps read up to 1.3% off
{{ indent }}let pin = -v(rfp)*i(vp) - v(rfn)*i(vn)
{{ indent }}let last = length(pin) - 1 - {{ 64 * skip }}
{{ indent }}let energy_last = mean(pin[last - 63, last])
{{ indent }}let energy_before = mean(pin[last - 127, last - 64])
{{ indent }}let power_avg = mean(pin[last - 511, last])
{{ indent }}let settle_energy = 100*abs(energy_last - energy_before)/abs(energy_last)

{{ indent }}* three period averages, {{ periods }} periods apart, extrapolated
{{ indent }}let gap = 64*{{ periods }}
{{ indent }}let levels = vector(6)
{{ indent }}let levels[0] = mean(v(vout)[last - 2*gap - 63, last - 2*gap])
{{ indent }}let levels[1] = mean(v(vout)[last - gap - 63, last - gap])
{{ indent }}let levels[2] = mean(v(vout)[last - 63, last])
{{ indent }}let levels[3] = mean(v(xdut.vmid)[last - 2*gap - 63, last - 2*gap])
{{ indent }}let levels[4] = mean(v(xdut.vmid)[last - gap - 63, last - gap])
{{ indent }}let levels[5] = mean(v(xdut.vmid)[last - 63, last])
{{ indent }}let residual = vector(2)
{{ indent }}let finals = vector(2)
{{ indent }}let k = 0
{{ indent }}while k < 2
{{ indent }}  let d1 = levels[3*k + 1] - levels[3*k]
{{ indent }}  let d2 = levels[3*k + 2] - levels[3*k + 1]
{{ indent }}  let level = levels[3*k + 2]
{{ indent }}  let residual[k] = 100
{{ indent }}  let finals[k] = level
{{ indent }}  if abs(d1) <= noise*abs(level) and abs(d2) <= noise*abs(level)
{{ indent }}    let residual[k] = 100*abs(d2)/abs(level)
{{ indent }}  else
{{ indent }}    if d1*d2 > 0 and abs(d2) < abs(d1)
{{ indent }}      let ratio = d2/d1
{{ indent }}      let finals[k] = level + d2*ratio/(1 - ratio)
{{ indent }}      let residual[k] = 100*abs(level - finals[k])/abs(finals[k])
{{ indent }}    end
{{ indent }}  end
{{ indent }}  let k = k + 1
{{ indent }}end
{{ indent }}let residual_out = residual[0]
{{ indent }}let residual_mid = residual[1]
{{ indent }}let settled = 0
{{ indent }}if settle_energy < 1 and residual_out < 0.1 and residual_mid < 0.1
{{ indent }}  let settled = 1
{{ indent }}end
{%- endmacro %}

{% macro spent(indent, runs="runs", time="simulated") -%}
{{ indent }}let microseconds = {{ time }}*1e6
{{ indent }}echo "transients = $&{{ runs }}"
{{ indent }}echo "simulated_us = $&microseconds"
{%- endmacro %}

{% macro tail(file, columns) -%}
let rfp_v = v(rfp)
let rfn_v = v(rfn)
let rfp_a = -i(vp)
let rfn_a = -i(vn)
let vout_v = v(vout)
let vmid_v = v(xdut.vmid)
{%- for column in columns %}
let {{ column }} = v(xdut.x{{ column[:2] }}.{{ column[3:5] }})
{%- endfor %}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} rfp_v rfn_v rfp_a rfn_a vout_v vmid_v{% for column in columns %} {{ column }}{% endfor %}
{%- endmacro %}
