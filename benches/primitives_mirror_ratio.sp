* primitives_mirror_ratio: output currents of the pfet_01v8_lvt mirror sample against their drawn ratios, outputs at the reference's drain voltage
* Written by amprect.benches from templates/benches/mirror_ratio.sp.j2; edit the template, not this file.

.param iref=4e-05
.csparam iref = {iref}
Vdd vdd 0 {vdd}
Iref da 0 {iref}
Xdut da db dc vdd vdd sample_mirror

* outputs held at the reference's drain voltage, their currents read through zero-volt sources
Eb db_held 0 da 0 1
Vb db_held db 0
Ec dc_held 0 da 0 1
Vc dc_held dc 0

.control
set num_threads=1
op
let b_pct = 100*(-i(vb)/iref/1.0 - 1)
let c_pct = 100*(-i(vc)/iref/0.5 - 1)
let worst = abs(b_pct)
if abs(c_pct) > worst
  let worst = abs(c_pct)
end
let vsg = v(vdd) - v(da)
echo "vsg_v = $&vsg"
echo "b_error_pct = $&b_pct"
echo "c_error_pct = $&c_pct"
echo "ratio_error_pct = $&worst"
.endc
.end
