* stage2_body: largest gate-to-body voltage of the stage 2 nfets at a fixed source amplitude amp, 50 kOhm
* Hand-written study deck; run through studies/stage2_substrate.toml and studies/stage2_dnwell.toml.

.param vout_ic=1.9 vmid_ic=0.95 freq=880e6
Vp sp 0 sin(0 {amp/2} {freq})
Vn sn 0 sin(0 {-amp/2} {freq})
Rp sp rfp 188.15
Rn sn rfn 188.15
Xdut rfp rfn vout 0 rectifier
Rload vout 0 50e3
.ic v(vout)={vout_ic*amp/1.54} v(xdut.vmid)={vmid_ic*amp/1.54}
.option method=gear rshunt=1e12

.control
set num_threads=1
let period = 1/880e6
let tstep = period/64
let tstop = 2e-6
let tstart = tstop - 9*period
tran $&tstep $&tstop $&tstart
linearize

* last 8 periods, the final one left out
let last = length(time) - 1 - 64
let first = last - 511
let pin = -v(rfp)*i(vp) - v(rfn)*i(vn)
let power = mean(pin[first, last])
let pabs = 10*log10(power/1e-3)
let out = mean(v(vout)[first, last])
let pce = 100*out^2/50e3/power
let n1 = v(xdut.xs2.n1)
let n2 = v(xdut.xs2.n2)
let mid = v(xdut.vmid)
let to_vss = vecmax(abs(n1[first, last]))
let to_vss = max(to_vss, vecmax(abs(n2[first, last])))
let to_vmid = vecmax(abs(n1[first, last] - mid[first, last]))
let to_vmid = max(to_vmid, vecmax(abs(n2[first, last] - mid[first, last])))
echo "pabs_dbm = $&pabs"
echo "vout_v = $&out"
echo "pce_pct = $&pce"
echo "gate_vss_v = $&to_vss"
echo "gate_vmid_v = $&to_vmid"
.endc
.end
