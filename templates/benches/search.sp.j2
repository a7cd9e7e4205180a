{% import "benches/_blocks.j2" as blocks -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/search.sp.j2; edit the template, not this file.

{{ blocks.source(load, amp, vout_ic, vmid_ic) }}
{%- if target_param %}
.csparam target_dbm = {{ '{' }}{{ target_param }}{{ '}' }}
.csparam amp_start = {{ amp }}
.csparam vout_start = {{ vout_ic }}
.csparam vmid_start = {{ vmid_ic }}
{%- endif %}

.control
set num_threads=1

* search and settle limits
{%- if not target_param %}
let target_dbm = {{ target }}
{%- endif %}
let window_db = 0.05
let step_limit = 3
let first_slope = 1.5
let run_limit = {{ runs }}
let time_limit = {{ time_limit }}
let first_run = {{ first_run }}
let later_run = {{ later_run }}
let noise = 1e-5

let period = 1/880e6
let ceiling = period/{{ ceiling }}
let spacing = {{ spacing }}*period
let tail = 2*spacing + 9*period
{%- if target_param %}
let amp = amp_start
let vout_next = vout_start
let vmid_next = vmid_start
{%- else %}
let amp = {{ amp }}
let vout_next = {{ vout_ic }}
let vmid_next = {{ vmid_ic }}
{%- endif %}
let runs = 0
let simulated = 0
let found = 0
let points = 0
let x_last = 0
let p_last = 0

let run_time = first_run
let repeat = 0
while runs < run_limit
  * one transient from the last state; a run that repeats A is twice as long as the one before, because a
  * restart from .ic alone retraces the same bump on the RC extraction and would never settle
  if runs > 0
    if repeat = 1
      let run_time = 2*run_time
    else
      let run_time = later_run
    end
  end
  * a run that would pass the time limit takes what is left of it, if that is a whole later run
  if simulated + run_time > time_limit + 1e-12
    let run_time = time_limit - simulated
    if run_time < later_run - 1e-12
      break
    end
  end
{{ blocks.transient("  ") }}
  let runs = runs + 1
  let simulated = simulated + run_time
  linearize

{{ blocks.settle("  ", spacing) }}

  let p_dbm = 10*log10(power_avg/1e-3)
  let vout_next = v(vout)[length(pin) - 1]
  let vmid_next = v(xdut.vmid)[length(pin) - 1]
  echo "transient $&runs: amp $&amp V, $&p_dbm dBm, energy $&settle_energy %, vout $&residual_out %, vmid $&residual_mid %"

  * done once settled within the window; the secant steps on any point whose power has settled
  if abs(p_dbm - target_dbm) <= window_db and settled = 1
    let found = 1
    break
  end
  let repeat = 1
  if abs(p_dbm - target_dbm) > window_db and settle_energy < 1
    let repeat = 0
    let x = 20*log10(amp)
    let slope = first_slope
    if points > 0
      let slope = (p_dbm - p_last)/(x - x_last)
      if slope < 0.3 or slope > 6
        let slope = first_slope
      end
    end
    let x_last = x
    let p_last = p_dbm
    let points = points + 1
    let move = (target_dbm - p_dbm)/slope
    if abs(move) > step_limit
      let move = step_limit*move/abs(move)
    end
    let amp = 10^((x + move)/20)
  end
end

if found = 0
  echo "{{ name }}: no settled point within the window of the target after $&runs transients"
{{ blocks.spent("  ") }}
  quit 1
end

* figures over the last 8 periods
let first = last - 511
let out_avg = mean(v(vout)[first, last])
let pce = 100*out_avg^2/{{ load }}/power_avg
{%- if "harmonics" in figures %}
let idiff = (i(vn) - i(vp))/2
let phase = 2*pi*880e6*time
let fund_c = mean(idiff[first, last]*cos(phase[first, last]))
let fund_s = mean(idiff[first, last]*sin(phase[first, last]))
let second_c = mean(idiff[first, last]*cos(2*phase[first, last]))
let second_s = mean(idiff[first, last]*sin(2*phase[first, last]))
let h2 = 20*log10(sqrt(second_c^2 + second_s^2)/sqrt(fund_c^2 + fund_s^2))
let ripple = 1000*(vecmax(v(vout)[first, last]) - vecmin(v(vout)[first, last]))
let loss = (v(sp) - v(rfp))^2/188.15 + (v(sn) - v(rfn))^2/188.15
let source = -v(sp)*i(vp) - v(sn)*i(vn)
let check = 10*log10((mean(source[first, last]) - mean(loss[first, last]))/1e-3)
echo "vout_v = $&out_avg"
echo "ripple_mv = $&ripple"
echo "h2_dbc = $&h2"
echo "pabs_dbm = $&p_dbm"
echo "pabs_check_dbm = $&check"
echo "pce_pct = $&pce"
{%- endif %}
{%- if "impedance" in figures %}
* input admittance of the differential port from the fundamental, parallel form
let idiff = (i(vn) - i(vp))/2
let vdiff = v(rfp) - v(rfn)
let phase = 2*pi*880e6*time
let i_c = mean(idiff[first, last]*cos(phase[first, last]))
let i_s = mean(idiff[first, last]*sin(phase[first, last]))
let v_c = mean(vdiff[first, last]*cos(phase[first, last]))
let v_s = mean(vdiff[first, last]*sin(phase[first, last]))
let v_square = v_c^2 + v_s^2
let conductance = (i_c*v_c + i_s*v_s)/v_square
let susceptance = (i_c*v_s - i_s*v_c)/v_square
let rin = 1/conductance
let cin = 1e15*susceptance/(2*pi*880e6)
echo "rin_ohm = $&rin"
echo "cin_ff = $&cin"
echo "pabs_dbm = $&p_dbm"
echo "vout_v = $&out_avg"
{%- endif %}
echo "amp_v = $&amp"
echo "settle_energy_pct = $&settle_energy"
echo "settle_vout_pct = $&residual_out"
echo "settle_vmid_pct = $&residual_mid"
{{ blocks.spent("") }}

* last stretch for the post script
{{ blocks.tail(file, []) }}
.endc
.end
