{% import "benches/_blocks.j2" as blocks -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/free.sp.j2; edit the template, not this file.

{{ blocks.source(load, amp, 0, 0) }}
.save v(sp) v(sn) v(rfp) v(rfn) v(vout) v(xdut.vmid) i(vp) i(vn)

.control
set num_threads=1

let noise = 1e-5
let period = 1/880e6
let ceiling = period/{{ ceiling }}
let spacing = {{ spacing }}*period
let run_time = {{ run_time }}
let tail = 2*spacing + 9*period
let tstep = period/64
let tstart = run_time - tail
tran $&tstep $&run_time $&tstart $&ceiling
linearize

{{ blocks.settle("", spacing) }}

let first = last - 511
let p_dbm = 10*log10(power_avg/1e-3)
let out_avg = mean(v(vout)[first, last])
let pce = 100*out_avg^2/{{ load }}/power_avg
let out_final = finals[0]

if settled = 0
  echo "{{ name }}: not settled after $&run_time s"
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
