* rectifier_sweep: PCE and device voltages over -20 to -5 dBm absorbed into 50 kOhm
* Written by amprect.benches from templates/benches/sweep.sp.j2; edit the template, not this file.

.param amp=0.94 vout_ic=0.3 vmid_ic=0.15 freq=880e6
.param rfp_ic=0
.param rfn_ic=0
.param s1_n1_ic=0.087
.param s1_n2_ic=0.087
.param s2_n1_ic=0.237
.param s2_n2_ic=0.237
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 50e3
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic} v(rfp)={rfp_ic} v(rfn)={rfn_ic} v(xdut.xs1.n1)={s1_n1_ic} v(xdut.xs1.n2)={s1_n2_ic} v(xdut.xs2.n1)={s2_n1_ic} v(xdut.xs2.n2)={s2_n2_ic}
.option method=gear rshunt=1e12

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
let amp_first = 0.94
let point_limit = 12
let point_time_limit = 3e-6
let run_time = 0.6e-6
let low_dbm = -20
let high_dbm = -5
let noise = 1e-5

let period = 1/880e6
let ceiling = period/32
let tail = (2*32 + 9)*period
let amp = amp_first
let x_last = 0
let p_last = 0
let slope = 3
let x_first = 0
let p_first = 0
let vout_first = 0
let vmid_first = 0
let rfp_ic = 0
let rfp_ic_first = 0
let rfn_ic = 0
let rfn_ic_first = 0
let s1_n1_ic = 0.087
let s1_n1_ic_first = 0
let s1_n2_ic = 0.087
let s1_n2_ic_first = 0
let s2_n1_ic = 0.237
let s2_n1_ic_first = 0
let s2_n2_ic = 0.237
let s2_n2_ic_first = 0
let slope_low = 1
let vout_next = 0.3
let vmid_next = 0.15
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
    alterparam amp = $&amp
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
    let simulated = simulated + run_time
    let runs = runs + 1
    let simulated_total = simulated_total + run_time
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
    let vout_next = v(vout)[length(pin) - 1]
    let vmid_next = v(xdut.vmid)[length(pin) - 1]
    let rfp_ic = v(rfp)[length(pin) - 1]
    let rfn_ic = v(rfn)[length(pin) - 1]
    let s1_n1_ic = v(xdut.xs1.n1)[length(pin) - 1]
    let s1_n2_ic = v(xdut.xs1.n2)[length(pin) - 1]
    let s2_n1_ic = v(xdut.xs2.n1)[length(pin) - 1]
    let s2_n2_ic = v(xdut.xs2.n2)[length(pin) - 1]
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
  let pce = 100*vout_avg^2/50e3/power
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
  let rfp_v = v(rfp)
  let rfn_v = v(rfn)
  let rfp_a = -i(vp)
  let rfn_a = -i(vn)
  let vout_v = v(vout)
  let vmid_v = v(xdut.vmid)
  let s1_n1_v = v(xdut.xs1.n1)
  let s1_n2_v = v(xdut.xs1.n2)
  let s2_n1_v = v(xdut.xs2.n1)
  let s2_n2_v = v(xdut.xs2.n2)
  set wr_singlescale
  set wr_vecnames
  wrdata $file rfp_v rfn_v rfp_a rfn_a vout_v vmid_v s1_n1_v s1_n2_v s2_n1_v s2_n2_v

  * next amplitude from the last two points, on the dB scale
  let x = 20*log10(amp)
  if points = 1
    let x_first = x
    let p_first = pabs
    let vout_first = vout_next
    let vmid_first = vmid_next
    let rfp_ic_first = rfp_ic
    let rfn_ic_first = rfn_ic
    let s1_n1_ic_first = s1_n1_ic
    let s1_n2_ic_first = s1_n2_ic
    let s2_n1_ic_first = s2_n1_ic
    let s2_n2_ic_first = s2_n2_ic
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
      let rfp_ic = rfp_ic_first
      let rfn_ic = rfn_ic_first
      let s1_n1_ic = s1_n1_ic_first
      let s1_n2_ic = s1_n2_ic_first
      let s2_n1_ic = s2_n1_ic_first
      let s2_n2_ic = s2_n2_ic_first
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
  let microseconds = simulated_total*1e6
  echo "transients = $&runs"
  echo "simulated_us = $&microseconds"
  quit 1
end

echo "pce_peak_pct = $&pce_peak"
echo "vstress_v = $&stress"
echo "pabs_min_dbm = $&pabs_min"
echo "pabs_max_dbm = $&pabs_max"
echo "points = $&points"
let microseconds = simulated_total*1e6
echo "transients = $&runs"
echo "simulated_us = $&microseconds"
.endc
.end
