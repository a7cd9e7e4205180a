{% import "benches/_blocks.j2" as blocks -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/level.sp.j2; edit the template, not this file.

{{ blocks.source(load, amp, vout_ic, vmid_ic) }}

.control
set num_threads=1

* search and settle limits
let target_v = {{ target }}
let window = 0.002
let first_slope = 1
let run_limit = {{ runs }}
let time_limit = {{ time_limit }}
let first_run = {{ first_run }}
let later_run = {{ later_run }}
let noise = 1e-5

let period = 1/880e6
let spacing = {{ spacing }}*period
let tail = 2*spacing + 9*period
let amp = {{ amp }}
let vout_next = {{ vout_ic }}
let vmid_next = {{ vmid_ic }}
let runs = 0
let simulated = 0
let found = 0
let points = 0
let x_last = 0
let y_last = 0

while runs < run_limit
  * one transient from the last state
  let run_time = later_run
  if runs = 0
    let run_time = first_run
  end
  if simulated + run_time > time_limit + 1e-12
    break
  end
{{ blocks.transient("  ") }}
  let runs = runs + 1
  let simulated = simulated + run_time
  linearize

{{ blocks.settle("  ", spacing) }}

  let p_dbm = 10*log10(power_avg/1e-3)
  let level = levels[2]
  let vout_next = v(vout)[length(pin) - 1]
  let vmid_next = v(xdut.vmid)[length(pin) - 1]
  echo "transient $&runs: amp $&amp V, $&p_dbm dBm, vout $&level V, energy $&settle_energy %, vout $&residual_out %, vmid $&residual_mid %"

  * done once settled within the window; the secant of ln VOUT against ln A steps on any settled point
  if abs(level - target_v) <= window*target_v and settled = 1
    let found = 1
    break
  end
  if abs(level - target_v) > window*target_v and settled = 1
    let x = ln(amp)
    let y = ln(level)
    let slope = first_slope
    if points > 0
      let slope = (y - y_last)/(x - x_last)
      if slope < 0.3 or slope > 10
        let slope = first_slope
      end
    end
    let x_last = x
    let y_last = y
    let points = points + 1
    let amp = exp(x + (ln(target_v) - y)/slope)
  end
end

if found = 0
  echo "{{ name }}: no settled point within the window of the target after $&runs transients"
  quit 1
end

echo "{{ figure }} = $&p_dbm"
echo "vout_v = $&level"
echo "amp_v = $&amp"
echo "transients = $&runs"
.endc
.end
