* rectifier_zin: input resistance and capacitance, parallel form, at the absorbed power pin_dbm into 50 kOhm
* Written by amprect.benches from templates/benches/search.sp.j2; edit the template, not this file.

.param amp={pwr(10, 0.20685 + (pin_dbm + 10)*(0.036865 + (pin_dbm + 10)*(0.0010521 - 3.160e-05*(pin_dbm + 10))))} vout_ic={pwr(10, 0.29222 + (pin_dbm + 10)*(0.054399 - (pin_dbm + 10)*(0.0032941 + 8.894e-05*(pin_dbm + 10))))} vmid_ic={0.5*pwr(10, 0.29222 + (pin_dbm + 10)*(0.054399 - (pin_dbm + 10)*(0.0032941 + 8.894e-05*(pin_dbm + 10))))} freq=880e6
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 50e3
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic}
.option method=gear rshunt=1e12
.csparam target_dbm = {pin_dbm}
.csparam amp_start = {pwr(10, 0.20685 + (pin_dbm + 10)*(0.036865 + (pin_dbm + 10)*(0.0010521 - 3.160e-05*(pin_dbm + 10))))}
.csparam vout_start = {pwr(10, 0.29222 + (pin_dbm + 10)*(0.054399 - (pin_dbm + 10)*(0.0032941 + 8.894e-05*(pin_dbm + 10))))}
.csparam vmid_start = {0.5*pwr(10, 0.29222 + (pin_dbm + 10)*(0.054399 - (pin_dbm + 10)*(0.0032941 + 8.894e-05*(pin_dbm + 10))))}

.control
set num_threads=1

* search and settle limits
let window_db = 0.05
let step_limit = 3
let first_slope = 1.5
let run_limit = 8
let time_limit = 6e-6
let first_run = 1e-6
let later_run = 0.4e-6
let noise = 1e-5

let period = 1/880e6
let ceiling = period/64
let spacing = 32*period
let tail = 2*spacing + 9*period
let amp = amp_start
let vout_next = vout_start
let vmid_next = vmid_start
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
  echo "rectifier_zin: no settled point within the window of the target after $&runs transients"
  let microseconds = simulated*1e6
  echo "transients = $&runs"
  echo "simulated_us = $&microseconds"
  quit 1
end

* figures over the last 8 periods
let first = last - 511
let out_avg = mean(v(vout)[first, last])
let pce = 100*out_avg^2/50e3/power_avg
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
wrdata zin.dat rfp_v rfn_v rfp_a rfn_a vout_v vmid_v
.endc
.end
