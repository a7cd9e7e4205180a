{% import "benches/_blocks.j2" as blocks -%}
{% set vmid = target * vmid_share -%}
{% set low = "%.4g" % (inner_share * vmid) -%}
{% set high = "%.4g" % (vmid + inner_share * (target - vmid)) -%}
{% set inner = [("rfp_ic", "rfp", 0), ("rfn_ic", "rfn", 0), ("s1_n1_ic", "xdut.xs1.n1", low),
                ("s1_n2_ic", "xdut.xs1.n2", low), ("s2_n1_ic", "xdut.xs2.n1", high), ("s2_n2_ic", "xdut.xs2.n2", high)] -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/level.sp.j2; edit the template, not this file.

{{ blocks.source(load, amp, target, vmid, hold=target, inner=inner) }}
.save v(sp) v(sn) v(rfp) v(rfn) v(vout) v(xdut.vmid) i(vp) i(vn) i(vhold){% for param, node, start in inner[2:] %} v({{ node }}){% endfor %}

.control
set num_threads=1

* search and settle limits
let target_v = {{ target }}
let load_amps = target_v/{{ load }}
let current_window = 1e-3
let first_slope = {{ first_slope }}
let step_limit = 0.1
let run_limit = {{ runs }}
let time_limit = {{ time_limit }}
let first_run = {{ first_run }}
let later_run = {{ later_run }}
let check_run = {{ check_run }}
let vout_window = 0.005
let noise = 1e-5
let current_noise = 2e-4

let period = 1/880e6
let ceiling = period/{{ ceiling }}
let spacing = {{ spacing }}*period
let tail = 2*spacing + 9*period
let amp = {{ amp }}
let release = 1
let vout_next = target_v
let vmid_next = {{ vmid }}
{%- for param, node, start in inner %}
let {{ param }} = {{ start }}
{%- endfor %}
let runs = 0
let simulated = 0
let held = 0
let points = 0
let x_last = 0
let y_last = 0
let share = 0
let vmid_final = vmid_next
let free_run = check_run
let settled = 0
let have_low = 0
let have_high = 0
let x_low = 0
let x_high = 0
let y_low = 0
let y_high = 0

* VOUT held at the target through a 1 kOhm switch, which leaves the ripple current to CL and so opens without
* a kick; the search zeroes the mean current of the hold source while VMID settles with one time constant,
* several times shorter than that of the free output
let run_time = first_run
let repeat = 0
while runs < run_limit - 1
  if runs > 0
    if repeat = 1
      let run_time = 2*run_time
    else
      let run_time = later_run
    end
  end
  if simulated + run_time + later_run + check_run + {{ end_skip }}*period > time_limit + 1e-12
    break
  end
{{ blocks.transient("  ", ["release"] + inner | map(attribute=0) | list) }}
  let runs = runs + 1
  let simulated = simulated + run_time
  linearize

{{ blocks.settle("  ", spacing) }}

  * hold current, three period averages extrapolated; surplus of the rectifier is positive
  let hold_avg = vector(3)
  let hold_avg[0] = mean(i(vhold)[last - 2*gap - 63, last - 2*gap])
  let hold_avg[1] = mean(i(vhold)[last - gap - 63, last - gap])
  let hold_avg[2] = mean(i(vhold)[last - 63, last])
  let d1 = hold_avg[1] - hold_avg[0]
  let d2 = hold_avg[2] - hold_avg[1]
  let hold_final = hold_avg[2]
  let hold_settled = 0
  let jump = 0
  if abs(d1) <= current_noise*load_amps and abs(d2) <= current_noise*load_amps
    let hold_settled = 1
  else
    if d1*d2 > 0 and abs(d2) < abs(d1)
      let ratio = d2/d1
      let hold_final = hold_avg[2] + d2*ratio/(1 - ratio)
      let jump = abs(hold_avg[2] - hold_final)/load_amps
      if jump <= 0.1
        let hold_settled = 1
      end
    end
  end
  * state at the stop time, a whole number of periods, for the next start
  let vmid_final = finals[1]
  let vmid_next = v(xdut.vmid)[length(pin) - 1]
{%- for param, node, start in inner %}
  let {{ param }} = v({{ node }})[length(pin) - 1]
{%- endfor %}
  let rectified = load_amps + hold_final
  let share = 100*hold_final/load_amps
  echo "transient $&runs: amp $&amp V, hold current $&share % of the load, vmid $&vmid_final V, energy $&settle_energy %"

  if hold_settled = 1 and jump <= 0.02 and abs(hold_final) <= current_window*load_amps
    let held = 1
    break
  end

  * an unsettled run already near the target is run again twice as long at the same A, so that VMID settles
  let repeat = 0
  if hold_settled = 0 and abs(hold_final) <= 10*current_window*load_amps
    let repeat = 1
  end

  * secant of ln(rectified current) against ln A from the last two points, or the first slope; a rectifier
  * that sinks current steps up by the limit. An unsettled run far from the target steps on its last average,
  * and only a settled one narrows the bracket, inside which every later step must land.
  if repeat = 0
    let x = ln(amp)
    if hold_settled = 1
      if hold_final < 0
        let have_low = 1
        let x_low = x
        let y_low = hold_final/load_amps
      else
        let have_high = 1
        let x_high = x
        let y_high = hold_final/load_amps
      end
    end
    let move = step_limit
    if rectified > 0
      let y = ln(rectified/load_amps)
      let slope = first_slope
      if points > 0 and abs(x - x_last) > 1e-6
        let slope = (y - y_last)/(x - x_last)
        if slope < 1 or slope > 1000
          let slope = first_slope
        end
      end
      let x_last = x
      let y_last = y
      let points = points + 1
      let move = -y/slope
      if abs(move) > step_limit
        let move = step_limit*move/abs(move)
      end
    end
    let x_next = x + move
    if have_low = 1 and have_high = 1
      let lower = x_low + 0.1*(x_high - x_low)
      let upper = x_high - 0.1*(x_high - x_low)
      if x_high < x_low
        let lower = x_high + 0.1*(x_low - x_high)
        let upper = x_low - 0.1*(x_low - x_high)
      end
      if x_next < lower or x_next > upper
        let x_next = x_low + (x_high - x_low)*y_low/(y_low - y_high)
        if x_next < lower
          let x_next = lower
        end
        if x_next > upper
          let x_next = upper
        end
      end
    end
    let amp = exp(x_next)
  end
end

if held = 0
  echo "{{ name }}: the hold current did not settle within 0.1% of the load current after $&runs transients"
{{ blocks.spent("  ") }}
  quit 1
end

* runs from the held state that open the hold switch after later_run, so that VOUT goes on without a
* restart; a restart from .ic would leave the wire pieces of N1 and N2 at their DC value and bump VOUT.
* A run whose free part has not settled is repeated with a free part twice as long. The last
* {{ end_skip }} periods are left out, because the period averages drift by 1e-5 of the level there.
let release = later_run
let vout_next = target_v
let spacing = {{ check_spacing }}*period
let free_run = check_run
let settled = 0
while runs < run_limit
  let run_time = later_run + free_run + {{ end_skip }}*period
  if simulated + run_time > time_limit + 1e-12
    break
  end
  let tail = 2*spacing + {{ end_skip + 8 }}*period
{{ blocks.transient("  ", ["release"] + inner | map(attribute=0) | list) }}
  let runs = runs + 1
  let simulated = simulated + run_time
  linearize

{{ blocks.settle("  ", check_spacing, end_skip) }}

  echo "free run $&runs: energy $&settle_energy %, vout $&residual_out %, vmid $&residual_mid %"
  if settled = 1
    break
  end
  let free_run = 2*free_run
end
if settled = 0
  echo "{{ name }}: the free run at the held point did not settle after $&runs transients"
{{ blocks.spent("  ") }}
  quit 1
end

let first = last - 511
let p_dbm = 10*log10(power_avg/1e-3)
let out_avg = mean(v(vout)[first, last])
let out_final = finals[0]
let error = 100*(out_final - target_v)/target_v
let pce = 100*out_avg^2/{{ load }}/power_avg
echo "free run: amp $&amp V, $&p_dbm dBm, vout $&out_avg V, final $&out_final V"
if abs(out_final - target_v) > vout_window*target_v
  echo "{{ name }}: the free run settles $&error % from the target"
{{ blocks.spent("  ") }}
  quit 1
end

echo "{{ figure }} = $&p_dbm"
echo "vout_v = $&out_avg"
echo "vout_final_v = $&out_final"
echo "vout_error_pct = $&error"
echo "pce_pct = $&pce"
echo "amp_v = $&amp"
echo "hold_pct = $&share"
echo "settle_energy_pct = $&settle_energy"
echo "settle_vout_pct = $&residual_out"
echo "settle_vmid_pct = $&residual_mid"
{{ blocks.spent("") }}

* last stretch for the post script
{{ blocks.tail(file, []) }}
.endc
.end
