* rectifier_vout: VOUT, ripple and second harmonic at -10 dBm absorbed into 50 kOhm
* Written by amprect.benches from templates/benches/search.sp.j2; edit the template, not this file.

.param amp=1.6093 vout_ic=1.9575 vmid_ic=0.9797 freq=880e6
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
let target_dbm = -10
let window_db = 0.05
let step_limit = 3
let first_slope = 1.5
let run_limit = 6
let time_limit = 3e-6
let first_run = 0.5e-6
let later_run = 0.4e-6
let noise = 1e-5

let period = 1/880e6
let ceiling = period/48
let spacing = 32*period
let tail = 2*spacing + 9*period
let amp = 1.6093
let vout_next = 1.9575
let vmid_next = 0.9797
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
  alterparam amp = $&amp
  alterparam vout_ic = $&vout_next
  alterparam vmid_ic = $&vmid_next
  reset
  let tstep = period/64
  let tstart = run_time - tail
  tran $&tstep $&run_time $&tstart $&ceiling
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
  echo "rectifier_vout: no settled point within the window of the target after $&runs transients"
  let microseconds = simulated*1e6
  echo "transients = $&runs"
  echo "simulated_us = $&microseconds"
  quit 1
end

* figures over the last 8 periods
let first = last - 511
let out_avg = mean(v(vout)[first, last])
let pce = 100*out_avg^2/50e3/power_avg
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
echo "amp_v = $&amp"
echo "settle_energy_pct = $&settle_energy"
echo "settle_vout_pct = $&residual_out"
echo "settle_vmid_pct = $&residual_mid"
let microseconds = simulated*1e6
echo "transients = $&runs"
echo "simulated_us = $&microseconds"

* last stretch for the post script
let rfp_v = v(rfp)
let rfn_v = v(rfn)
let rfp_a = -i(vp)
let rfn_a = -i(vn)
let vout_v = v(vout)
let vmid_v = v(xdut.vmid)
set wr_singlescale
set wr_vecnames
wrdata vout.dat rfp_v rfn_v rfp_a rfn_a vout_v vmid_v
.endc
.end
