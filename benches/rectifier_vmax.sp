* rectifier_vmax: absorbed power at which VOUT reaches 2.0 V into 50 kOhm
* Written by amprect.benches from templates/benches/level.sp.j2; edit the template, not this file.

.param amp=1.6 vout_ic=2.0 vmid_ic=1.0 freq=880e6
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 50e3
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic}
.option method=gear rshunt=1e12

.control
set num_threads=1

* search and settle limits
let target_v = 2.0
let window = 0.002
let first_slope = 1
let run_limit = 8
let time_limit = 4e-6
let first_run = 1e-6
let later_run = 0.4e-6
let noise = 1e-5

let period = 1/880e6
let spacing = 32*period
let tail = 2*spacing + 9*period
let amp = 1.6
let vout_next = 2.0
let vmid_next = 1.0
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
  alterparam amp = $&amp
  alterparam vout_ic = $&vout_next
  alterparam vmid_ic = $&vmid_next
  reset
  let tstep = period/64
  let tstart = run_time - tail
  tran $&tstep $&run_time $&tstart
  let runs = runs + 1
  let simulated = simulated + run_time
  linearize

  * absorbed power and energies per period, on the uniform grid of 64 samples a period; the
  * last period before the stop time is left out, because its final steps read up to 1.3% off
  let pin = -v(rfp)*i(vp) - v(rfn)*i(vn)
  let last = length(pin) - 1 - 64
  let energy_last = mean(pin[last - 63, last])
  let energy_before = mean(pin[last - 127, last - 64])
  let power_avg = mean(pin[last - 511, last])
  let settle_energy = 100*abs(energy_last - energy_before)/abs(energy_last)

  * three period averages, 32 periods apart, extrapolated
  let gap = 64*32
  let levels = vector(6)
  let levels[0] = mean(v(vout)[last - 2*gap - 63, last - 2*gap])
  let levels[1] = mean(v(vout)[last - gap - 63, last - gap])
  let levels[2] = mean(v(vout)[last - 63, last])
  let levels[3] = mean(v(xdut.vmid)[last - 2*gap - 63, last - 2*gap])
  let levels[4] = mean(v(xdut.vmid)[last - gap - 63, last - gap])
  let levels[5] = mean(v(xdut.vmid)[last - 63, last])
  let residual = vector(2)
  let finals = vector(2)
  let k = 0
  while k < 2
    let d1 = levels[3*k + 1] - levels[3*k]
    let d2 = levels[3*k + 2] - levels[3*k + 1]
    let level = levels[3*k + 2]
    let residual[k] = 100
    let finals[k] = level
    if abs(d1) <= noise*abs(level) and abs(d2) <= noise*abs(level)
      let residual[k] = 100*abs(d2)/abs(level)
    else
      if d1*d2 > 0 and abs(d2) < abs(d1)
        let ratio = d2/d1
        let finals[k] = level + d2*ratio/(1 - ratio)
        let residual[k] = 100*abs(level - finals[k])/abs(finals[k])
      end
    end
    let k = k + 1
  end
  let residual_out = residual[0]
  let residual_mid = residual[1]
  let settled = 0
  if settle_energy < 1 and residual_out < 0.1 and residual_mid < 0.1
    let settled = 1
  end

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
  echo "rectifier_vmax: no settled point within the window of the target after $&runs transients"
  quit 1
end

echo "p2v_dbm = $&p_dbm"
echo "vout_v = $&level"
echo "amp_v = $&amp"
echo "transients = $&runs"
.endc
.end
