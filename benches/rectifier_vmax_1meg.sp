* rectifier_vmax_1meg: absorbed power at which VOUT settles at 2.0 V into 1 MOhm
* Written by amprect.benches from templates/benches/level.sp.j2; edit the template, not this file.

.param amp=1.25 vout_ic=2.0 vmid_ic=1.0 release=1 freq=880e6
.param rfp_ic=0
.param rfn_ic=0
.param s1_n1_ic=0.58
.param s1_n2_ic=0.58
.param s2_n1_ic=1.58
.param s2_n2_ic=1.58
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 1e6
Shold vout hold hold_on 0 hold_switch
Vhold hold 0 2.0
Vhold_on hold_on 0 pwl(0 1 {release} 1 {release + 1e-9} 0)
.model hold_switch sw vt=0.5 vh=0.2 ron=1e3 roff=1e12
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic} v(rfp)={rfp_ic} v(rfn)={rfn_ic} v(xdut.xs1.n1)={s1_n1_ic} v(xdut.xs1.n2)={s1_n2_ic} v(xdut.xs2.n1)={s2_n1_ic} v(xdut.xs2.n2)={s2_n2_ic}
.option method=gear rshunt=1e12
.save v(sp) v(sn) v(rfp) v(rfn) v(vout) v(xdut.vmid) i(vp) i(vn) i(vhold) v(xdut.xs1.n1) v(xdut.xs1.n2) v(xdut.xs2.n1) v(xdut.xs2.n2)

.control
set num_threads=1

* search and settle limits
let target_v = 2.0
let load_amps = target_v/1e6
let current_window = 1e-3
let first_slope = 40
let step_limit = 0.1
let run_limit = 12
let time_limit = 30e-6
let first_run = 1e-6
let later_run = 0.6e-6
let check_run = 2.8e-6
let vout_window = 0.005
let noise = 1e-5
let current_noise = 2e-4

let period = 1/880e6
let ceiling = period/64
let spacing = 176*period
let tail = 2*spacing + 9*period
let amp = 1.25
let release = 1
let vout_next = target_v
let vmid_next = 1.0
let rfp_ic = 0
let rfn_ic = 0
let s1_n1_ic = 0.58
let s1_n2_ic = 0.58
let s2_n1_ic = 1.58
let s2_n2_ic = 1.58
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
  if simulated + run_time + later_run + check_run + 440*period > time_limit + 1e-12
    break
  end
  alterparam amp = $&amp
  alterparam release = $&release
  alterparam rfp_ic = $&rfp_ic
  alterparam rfn_ic = $&rfn_ic
  alterparam s1_n1_ic = $&s1_n1_ic
  alterparam s1_n2_ic = $&s1_n2_ic
  alterparam s2_n1_ic = $&s2_n1_ic
  alterparam s2_n2_ic = $&s2_n2_ic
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

  * three period averages, 176 periods apart, extrapolated
  let gap = 64*176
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
  let rfp_ic = v(rfp)[length(pin) - 1]
  let rfn_ic = v(rfn)[length(pin) - 1]
  let s1_n1_ic = v(xdut.xs1.n1)[length(pin) - 1]
  let s1_n2_ic = v(xdut.xs1.n2)[length(pin) - 1]
  let s2_n1_ic = v(xdut.xs2.n1)[length(pin) - 1]
  let s2_n2_ic = v(xdut.xs2.n2)[length(pin) - 1]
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
  echo "rectifier_vmax_1meg: the hold current did not settle within 0.1% of the load current after $&runs transients"
  let microseconds = simulated*1e6
  echo "transients = $&runs"
  echo "simulated_us = $&microseconds"
  quit 1
end

* runs from the held state that open the hold switch after later_run, so that VOUT goes on without a
* restart; a restart from .ic would leave the wire pieces of N1 and N2 at their DC value and bump VOUT.
* A run whose free part has not settled is repeated with a free part twice as long. The last
* 440 periods are left out, because the period averages drift by 1e-5 of the level there.
let release = later_run
let vout_next = target_v
let spacing = 1056*period
let free_run = check_run
let settled = 0
while runs < run_limit
  let run_time = later_run + free_run + 440*period
  if simulated + run_time > time_limit + 1e-12
    break
  end
  let tail = 2*spacing + 448*period
  alterparam amp = $&amp
  alterparam release = $&release
  alterparam rfp_ic = $&rfp_ic
  alterparam rfn_ic = $&rfn_ic
  alterparam s1_n1_ic = $&s1_n1_ic
  alterparam s1_n2_ic = $&s1_n2_ic
  alterparam s2_n1_ic = $&s2_n1_ic
  alterparam s2_n2_ic = $&s2_n2_ic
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
  let last = length(pin) - 1 - 28160
  let energy_last = mean(pin[last - 63, last])
  let energy_before = mean(pin[last - 127, last - 64])
  let power_avg = mean(pin[last - 511, last])
  let settle_energy = 100*abs(energy_last - energy_before)/abs(energy_last)

  * three period averages, 1056 periods apart, extrapolated
  let gap = 64*1056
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

  echo "free run $&runs: energy $&settle_energy %, vout $&residual_out %, vmid $&residual_mid %"
  if settled = 1
    break
  end
  let free_run = 2*free_run
end
if settled = 0
  echo "rectifier_vmax_1meg: the free run at the held point did not settle after $&runs transients"
  let microseconds = simulated*1e6
  echo "transients = $&runs"
  echo "simulated_us = $&microseconds"
  quit 1
end

let first = last - 511
let p_dbm = 10*log10(power_avg/1e-3)
let out_avg = mean(v(vout)[first, last])
let out_final = finals[0]
let error = 100*(out_final - target_v)/target_v
let pce = 100*out_avg^2/1e6/power_avg
echo "free run: amp $&amp V, $&p_dbm dBm, vout $&out_avg V, final $&out_final V"
if abs(out_final - target_v) > vout_window*target_v
  echo "rectifier_vmax_1meg: the free run settles $&error % from the target"
  let microseconds = simulated*1e6
  echo "transients = $&runs"
  echo "simulated_us = $&microseconds"
  quit 1
end

echo "p2v_dbm = $&p_dbm"
echo "vout_v = $&out_avg"
echo "vout_final_v = $&out_final"
echo "vout_error_pct = $&error"
echo "pce_pct = $&pce"
echo "amp_v = $&amp"
echo "hold_pct = $&share"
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
wrdata vmax.dat rfp_v rfn_v rfp_a rfn_a vout_v vmid_v
.endc
.end
