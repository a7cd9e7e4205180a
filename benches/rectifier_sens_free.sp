* rectifier_sens_free: one free transient from VOUT = 0 into 1 MOhm at the source amplitude amp
* Written by amprect.benches from templates/benches/free.sp.j2; edit the template, not this file.

.param amp=0.81 vout_ic=0 vmid_ic=0 freq=880e6
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 1e6
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic}
.option method=gear rshunt=1e12
.save v(sp) v(sn) v(rfp) v(rfn) v(vout) v(xdut.vmid) i(vp) i(vn)

.control
set num_threads=1

let noise = 1e-5
let period = 1/880e6
let ceiling = period/64
let spacing = 1760*period
let run_time = 60e-6
let tail = 2*spacing + 9*period
let tstep = period/64
let tstart = run_time - tail
tran $&tstep $&run_time $&tstart $&ceiling
linearize

* absorbed power and energies per period, on the uniform grid of 64 samples a period; the
* last period before the stop time is left out, because its final steps read up to 1.3% off
let pin = -v(rfp)*i(vp) - v(rfn)*i(vn)
let last = length(pin) - 1 - 64
let energy_last = mean(pin[last - 63, last])
let energy_before = mean(pin[last - 127, last - 64])
let power_avg = mean(pin[last - 511, last])
let settle_energy = 100*abs(energy_last - energy_before)/abs(energy_last)

* three period averages, 1760 periods apart, extrapolated
let gap = 64*1760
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

let first = last - 511
let p_dbm = 10*log10(power_avg/1e-3)
let out_avg = mean(v(vout)[first, last])
let pce = 100*out_avg^2/1e6/power_avg
let out_final = finals[0]

if settled = 0
  echo "rectifier_sens_free: not settled after $&run_time s"
  quit 1
end
echo "pabs_dbm = $&p_dbm"
echo "vout_v = $&out_avg"
echo "vout_final_v = $&out_final"
echo "pce_pct = $&pce"
echo "settle_energy_pct = $&settle_energy"
echo "settle_vout_pct = $&residual_out"
echo "settle_vmid_pct = $&residual_mid"
.endc
.end
