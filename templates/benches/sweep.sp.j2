{% import "benches/_blocks.j2" as blocks -%}
{% set low = "%.4g" % (inner_share * vmid_ic) -%}
{% set high = "%.4g" % (vmid_ic + inner_share * (vout_ic - vmid_ic)) -%}
{% set inner = [("rfp_ic", "rfp", 0), ("rfn_ic", "rfn", 0), ("s1_n1_ic", "xdut.xs1.n1", low),
                ("s1_n2_ic", "xdut.xs1.n2", low), ("s2_n1_ic", "xdut.xs2.n1", high), ("s2_n2_ic", "xdut.xs2.n2", high)] -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/sweep.sp.j2; edit the template, not this file.

{{ blocks.source(load, amp, vout_ic, vmid_ic, inner=inner) }}

.control
set num_threads=1

* targets and limits
let targets = vector(10)
let targets[0] = -20.3
let targets[1] = -18
let targets[2] = -16
let targets[3] = -14
let targets[4] = -12
let targets[5] = -11
let targets[6] = -10
let targets[7] = -8
let targets[8] = -6.5
let targets[9] = -4.7
let amp_first = {{ amp }}
let point_limit = 12
let point_time_limit = 3e-6
let run_time = 0.6e-6
let low_dbm = -20
let high_dbm = -5
let noise = 1e-5

let period = 1/880e6
let ceiling = period/{{ ceiling }}
let tail = (2*{{ spacing }} + 9)*period
let amp = amp_first
let x_last = 0
let p_last = 0
let slope = {{ first_slope }}
let x_first = 0
let p_first = 0
let vout_first = 0
let vmid_first = 0
{%- for param, node, start in inner %}
let {{ param }} = {{ start }}
let {{ param }}_first = 0
{%- endfor %}
let slope_low = 1
let vout_next = {{ vout_ic }}
let vmid_next = {{ vmid_ic }}
let points = 0
let pce_peak = 0
let stress = 0
let pabs_min = 100
let pabs_max = -100
let failed = 0
let runs = 0
let simulated_total = 0

while points < point_limit
  * settle this point from the last state
  let simulated = 0
  let settled = 0
  while settled = 0
    if simulated + run_time > point_time_limit + 1e-12
      break
    end
{{ blocks.transient("    ", inner | map(attribute=0) | list) }}
    let simulated = simulated + run_time
    let runs = runs + 1
    let simulated_total = simulated_total + run_time
    linearize

{{ blocks.settle("    ", spacing) }}
    let vout_next = v(vout)[length(pin) - 1]
    let vmid_next = v(xdut.vmid)[length(pin) - 1]
{%- for param, node, start in inner %}
    let {{ param }} = v({{ node }})[length(pin) - 1]
{%- endfor %}
    echo "  amp $&amp V after $&simulated s: energy $&settle_energy %, vout $&residual_out %, vmid $&residual_mid %, vout $&vout_next V"
  end
  if settled = 0
    let failed = 1
    echo "rectifier_sweep: point at amp $&amp V did not settle in $&point_time_limit s"
    break
  end

  * figures of this point over its last 8 periods
  let points = points + 1
  let first = last - 511
  let power = mean(pin[first, last])
  let vout_avg = mean(v(vout)[first, last])
  let pce = 100*vout_avg^2/{{ load }}/power
  let pabs = 10*log10(power/1e-3)
  if pce > pce_peak
    let pce_peak = pce
  end
  if pabs < pabs_min
    let pabs_min = pabs
  end
  if pabs > pabs_max
    let pabs_max = pabs
  end

  * device voltages of both stages, and across every MiM
  let rfp_v = v(rfp)
  let rfn_v = v(rfn)
  let vout_v = v(vout)
  let vmid_v = v(xdut.vmid)
  let s1_n1_v = v(xdut.xs1.n1)
  let s1_n2_v = v(xdut.xs1.n2)
  let s2_n1_v = v(xdut.xs2.n1)
  let s2_n2_v = v(xdut.xs2.n2)
  let pairs = vector(16)
  let pairs[0] = vecmax(abs(s1_n1_v[first, last] - s1_n2_v[first, last]))
  let pairs[1] = vecmax(abs(s1_n1_v[first, last]))
  let pairs[2] = vecmax(abs(s1_n2_v[first, last]))
  let pairs[3] = vecmax(abs(s1_n1_v[first, last] - vmid_v[first, last]))
  let pairs[4] = vecmax(abs(s1_n2_v[first, last] - vmid_v[first, last]))
  let pairs[5] = vecmax(abs(s2_n1_v[first, last] - s2_n2_v[first, last]))
  let pairs[6] = vecmax(abs(s2_n1_v[first, last] - vmid_v[first, last]))
  let pairs[7] = vecmax(abs(s2_n2_v[first, last] - vmid_v[first, last]))
  let pairs[8] = vecmax(abs(s2_n1_v[first, last] - vout_v[first, last]))
  let pairs[9] = vecmax(abs(s2_n2_v[first, last] - vout_v[first, last]))
  let pairs[10] = vecmax(abs(s1_n1_v[first, last] - rfp_v[first, last]))
  let pairs[11] = vecmax(abs(s1_n2_v[first, last] - rfn_v[first, last]))
  let pairs[12] = vecmax(abs(s2_n1_v[first, last] - rfp_v[first, last]))
  let pairs[13] = vecmax(abs(s2_n2_v[first, last] - rfn_v[first, last]))
  let pairs[14] = vecmax(abs(vmid_v[first, last]))
  let pairs[15] = vecmax(abs(vout_v[first, last]))
  let point_stress = vecmax(pairs)
  if point_stress > stress
    let stress = point_stress
  end
  echo "point $&points: amp $&amp V, $&pabs dBm, vout $&vout_avg V, pce $&pce %, stress $&point_stress V"
  set file = sweep_{$&points}.dat
{{ blocks.tail("$file", ["s1_n1_v", "s1_n2_v", "s2_n1_v", "s2_n2_v"]) | indent(2, first=True) }}

  * next amplitude from the last two points, on the dB scale
  let x = 20*log10(amp)
  if points = 1
    let x_first = x
    let p_first = pabs
    let vout_first = vout_next
    let vmid_first = vmid_next
{%- for param, node, start in inner %}
    let {{ param }}_first = {{ param }}
{%- endfor %}
  end
  if points = 2
    let slope_low = (pabs - p_first)/(x - x_first)
  end
  if points > 1
    let slope = (pabs - p_last)/(x - x_last)
    if slope < 0.3 or slope > 6
      let slope = 1
    end
  end
  let x_last = x
  let p_last = pabs
  if points < 10
    let x_next = x + (targets[points] - pabs)/slope
  else
    if pabs_min > low_dbm
      * start below the first point from its settled state, not from the top of the sweep
      let x_next = x_first + (pabs_min - 1 - p_first)/slope_low
      let vout_next = vout_first
      let vmid_next = vmid_first
{%- for param, node, start in inner %}
      let {{ param }} = {{ param }}_first
{%- endfor %}
    else
      if pabs_max < high_dbm
        let x_next = x + (pabs_max + 1 - pabs)/slope
      else
        break
      end
    end
  end
  let amp = 10^(x_next/20)
end

if failed = 1 or pabs_min > low_dbm or pabs_max < high_dbm
  echo "rectifier_sweep: $&points points cover $&pabs_min to $&pabs_max dBm, short of $&low_dbm to $&high_dbm dBm"
{{ blocks.spent("  ", time="simulated_total") }}
  quit 1
end

echo "pce_peak_pct = $&pce_peak"
echo "vstress_v = $&stress"
echo "pabs_min_dbm = $&pabs_min"
echo "pabs_max_dbm = $&pabs_max"
echo "points = $&points"
{{ blocks.spent("", time="simulated_total") }}
.endc
.end
