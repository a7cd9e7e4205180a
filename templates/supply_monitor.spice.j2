* {{ name }}: supply monitor, current-mode reference, divider and two comparators with hysteresis (amprect.netlist)
{% macro string(prefix, first, last, segments, length, body="VSS") -%}
{%- for index in range(segments) %}
X{{ prefix }}{{ index }} {{ first if index == 0 else prefix ~ "_" ~ index }} {{ last if index == segments - 1 else prefix ~ "_" ~ (index + 1) }} {{ body }} sky130_fd_pr__res_xhigh_po_0p35 l={{ length }}
{%- endfor %}
{%- endmacro %}
{% macro mos(name, drain, gate, source, body, device, size) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ device }} w={{ size.w }} l={{ size.l }}
{%- endmacro %}
.subckt {{ name }}_comparator INP INN OUT BIASN VDD VSS
* input pair and mirror load; OUT of the first stage follows INP
{{ mos("in_p", "load", "INP", "tail", "VSS", "nfet_01v8_lvt", s.comparator_input) }}
{{ mos("in_n", "first", "INN", "tail", "VSS", "nfet_01v8_lvt", s.comparator_input) }}
{{ mos("load_d", "load", "load", "VDD", "VDD", "pfet_01v8_lvt", s.comparator_load) }}
{{ mos("load_m", "first", "load", "VDD", "VDD", "pfet_01v8_lvt", s.comparator_load) }}
{{ mos("tail", "tail", "BIASN", "VSS", "VSS", "nfet_01v8", s.bias_sink) }}
* second stage, inverting
{{ mos("gain_p", "OUT", "first", "VDD", "VDD", "pfet_01v8_lvt", s.comparator_gain) }}
{{ mos("gain_n", "OUT", "BIASN", "VSS", "VSS", "nfet_01v8", s.bias_sink) }}
.ends {{ name }}_comparator

.subckt {{ name }}_flag IN READY NOT_READY FLAG FLAG_B VDD VSS
* IN low means the tap is above VREF; FLAG = not IN and READY, FLAG_B its complement
{{ mos("inv_p", "high", "IN", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("inv_n", "high", "IN", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("nand_pa", "FLAG_B", "high", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("nand_pb", "FLAG_B", "READY", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("nand_na", "FLAG_B", "high", "stack", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("nand_nb", "stack", "READY", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("out_p", "FLAG", "FLAG_B", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("out_n", "FLAG", "FLAG_B", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
* pull-down while the reference is not ready, from VDD = 0 V up
{{ mos("hold", "FLAG", "NOT_READY", "VSS", "VSS", "nfet_01v8_lvt", s.hold) }}
.ends {{ name }}_flag

.subckt {{ name }} VDD VSS READ_OK WRITE_OK
* core: three equal lvt sources into the two pnp branches and VREF
{{ mos("src_a", "a", "gate", "VDD", "VDD", "pfet_01v8_lvt", s.core_source) }}
{{ mos("src_b", "b", "gate", "VDD", "VDD", "pfet_01v8_lvt", s.core_source) }}
{{ mos("src_r", "VREF", "gate", "VDD", "VDD", "pfet_01v8_lvt", s.core_source) }}
{{ mos("src_t", "biasn", "gate", "VDD", "VDD", "pfet_01v8_lvt", s.core_source) }}
{{ mos("gate_cap", "VDD", "gate", "VDD", "VDD", "pfet_01v8_lvt", s.gate_cap) }}
Xq_unit VSS VSS a sky130_fd_pr__pnp_05v5_W0p68L0p68
{%- for index in range(s.pnp_ratio) %}
Xq_eight{{ index }} VSS VSS e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
{%- endfor %}
{{ string("r_ptat", "b", "e8", s.ptat.segments, s.ptat.length) }}
{{ string("r_ctat_a", "a", "VSS", s.ctat.segments, s.ctat.length) }}
{{ string("r_ctat_b", "b", "VSS", s.ctat.segments, s.ctat.length) }}
{{ string("r_ref", "VREF", "VSS", s.ref.segments, s.ref.length) }}
* amplifier: nfet lvt pair, b on the diode side, so gate rises with b - a
{{ mos("amp_b", "amp_load", "b", "amp_tail", "VSS", "nfet_01v8_lvt", s.amp_input) }}
{{ mos("amp_a", "gate", "a", "amp_tail", "VSS", "nfet_01v8_lvt", s.amp_input) }}
{{ mos("amp_ld", "amp_load", "amp_load", "VDD", "VDD", "pfet_01v8_lvt", s.amp_load) }}
{{ mos("amp_lm", "gate", "amp_load", "VDD", "VDD", "pfet_01v8_lvt", s.amp_load) }}
{{ mos("amp_tail", "amp_tail", "biasn", "VSS", "VSS", "nfet_01v8", s.bias_sink) }}
{{ mos("bias_diode", "biasn", "biasn", "VSS", "VSS", "nfet_01v8", s.bias_sink) }}
* start-up and ready: kick follows VDD up through its capacitor and is held by a weak pull-up, pulling the
* core's gate down, until VREF turns kick_down on; READY then switches the pull-up off
{{ mos("kick_cap", "VDD", "kick", "VDD", "VDD", "pfet_01v8_lvt", s.kick_cap) }}
{{ mos("kick_up", "kick", "READY", "VDD", "VDD", "pfet_01v8_lvt", s.kick_up) }}
{{ mos("kick_down", "kick", "VREF", "VSS", "VSS", "nfet_01v8_lvt", s.kick_down) }}
{{ mos("kick", "gate", "kick", "VSS", "VSS", "nfet_01v8", s.kick) }}
* a weak pfet and an lvt nfet, so that READY stays low while VDD is under the thresholds
{{ mos("ready_p", "READY", "kick", "VDD", "VDD", "pfet_01v8_lvt", s.ready_p) }}
{{ mos("ready_n", "READY", "kick", "VSS", "VSS", "nfet_01v8_lvt", s.ready_n) }}
* divider with taps for the read and write levels; the bottom segments are shorted while a flag is low
{{ string("r_top", "VDD", "tap_read", s.top.segments, s.top.length) }}
{{ string("r_mid", "tap_read", "tap_write", s.middle.segments, s.middle.length) }}
{{ string("r_bottom", "tap_write", "hyst_read", s.bottom.segments, s.bottom.length) }}
{{ string("r_hyst_read", "hyst_read", "hyst_write", s.hyst_read.segments, s.hyst_read.length) }}
{{ string("r_hyst_write", "hyst_write", "VSS", s.hyst_write.segments, s.hyst_write.length) }}
{{ mos("short_read", "hyst_read", "read_b", "hyst_write", "VSS", "nfet_01v8", s.switch) }}
{{ mos("short_write", "hyst_write", "write_b", "VSS", "VSS", "nfet_01v8", s.switch) }}
* comparators and flags
Xcmp_read tap_read VREF read_first biasn VDD VSS {{ name }}_comparator
Xcmp_write tap_write VREF write_first biasn VDD VSS {{ name }}_comparator
Xflag_read read_first READY kick READ_OK read_b VDD VSS {{ name }}_flag
Xflag_write write_first READY kick WRITE_OK write_b VDD VSS {{ name }}_flag
.ends {{ name }}
