{% import "benches/_monitor.j2" as monitor -%}
{{ monitor.head(name, title, "mirror_ratio.sp.j2") }}

.param iref={{ current }}
.csparam iref = {iref}
Vdd vdd 0 {vdd}
Iref da 0 {iref}
Xdut da db dc vdd vdd {{ cell }}

* outputs held at the reference's drain voltage, their currents read through zero-volt sources
Eb db_held 0 da 0 1
Vb db_held db 0
Ec dc_held 0 da 0 1
Vc dc_held dc 0

.control
set num_threads=1
op
let b_pct = 100*(-i(vb)/iref/{{ ratios.B }} - 1)
let c_pct = 100*(-i(vc)/iref/{{ ratios.C }} - 1)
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
