* rectifier_body: stage 2 nfet gate voltages at the source amplitude amp into 50 kOhm, for the body study
* Written by amprect.benches from templates/benches/body.sp.j2; edit the template, not this file.

.param vout_ic={1.26*amp} vmid_ic={0.63*amp} freq=880e6
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 50e3
.ic v(vout)={vout_ic} v(xdut.vmid)={vmid_ic}
.option method=gear rshunt=1e12
.csparam amp_value = {amp}

.control
set num_threads=1

* settle limits
let run_limit = 6
let run_time = 0.6e-6
let noise = 1e-5

let period = 1/880e6
let ceiling = period/64
let spacing = 32*period
let tail = 2*spacing + 9*period
let amp = amp_value
let vout_next = 1.26*amp
let vmid_next = 0.63*amp
let runs = 0
let settled = 0

while runs < run_limit
  alterparam amp = $&amp
  alterparam vout_ic = $&vout_next
  alterparam vmid_ic = $&vmid_next
  reset
  let tstep = period/64
  let tstart = run_time - tail
  tran $&tstep $&run_time $&tstart $&ceiling
  let runs = runs + 1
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
  if settled = 1
    break
  end
end

if settled = 0
  echo "rectifier_body: not settled after $&runs transients"
  quit 1
end

* stage 2 nfet gates against VSS and against VMID over the last 8 periods
let first = last - 511
let pabs = 10*log10(power_avg/1e-3)
let out = mean(v(vout)[first, last])
let pce = 100*out^2/50e3/power_avg
let n1 = v(xdut.xs2.n1)
let n2 = v(xdut.xs2.n2)
let mid = v(xdut.vmid)
let to_vss = max(vecmax(abs(n1[first, last])), vecmax(abs(n2[first, last])))
let to_vmid = max(vecmax(abs(n1[first, last] - mid[first, last])), vecmax(abs(n2[first, last] - mid[first, last])))
echo "pabs_dbm = $&pabs"
echo "vout_v = $&out"
echo "pce_pct = $&pce"
echo "gate_vss_v = $&to_vss"
echo "gate_vmid_v = $&to_vmid"
.endc
.end
