{% import "benches/_blocks.j2" as blocks -%}
* {{ name }}: {{ title }}
* Written by amprect.benches from templates/benches/body.sp.j2; edit the template, not this file.

{{ blocks.source(load, amp, vout_ic, vmid_ic) }}
.csparam amp_value = {amp}

.control
set num_threads=1

* settle limits
let run_limit = {{ runs }}
let run_time = {{ run_time }}
let noise = 1e-5

let period = 1/880e6
let ceiling = period/{{ ceiling }}
let spacing = {{ spacing }}*period
let tail = 2*spacing + 9*period
let amp = amp_value
let vout_next = {{ vout_start }}*amp
let vmid_next = {{ vmid_start }}*amp
let runs = 0
let settled = 0

while runs < run_limit
{{ blocks.transient("  ") }}
  let runs = runs + 1
  linearize

{{ blocks.settle("  ", spacing) }}
  let vout_next = v(vout)[length(pin) - 1]
  let vmid_next = v(xdut.vmid)[length(pin) - 1]
  if settled = 1
    break
  end
end

if settled = 0
  echo "{{ name }}: not settled after $&runs transients"
  quit 1
end

* stage 2 nfet gates against VSS and against VMID over the last 8 periods
let first = last - 511
let pabs = 10*log10(power_avg/1e-3)
let out = mean(v(vout)[first, last])
let pce = 100*out^2/{{ load }}/power_avg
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
