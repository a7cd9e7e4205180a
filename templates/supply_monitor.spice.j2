* {{ name }}: supply monitor, current-mode reference, ready detector, divider and two comparators with hysteresis (amprect.netlist)
{% macro string(prefix, first, last, segments, length, body="VSS") -%}
{%- for index in range(segments) %}
X{{ prefix }}{{ index }} {{ first if index == 0 else prefix ~ "_" ~ index }} {{ last if index == segments - 1 else prefix ~ "_" ~ (index + 1) }} {{ body }} sky130_fd_pr__res_xhigh_po_0p35 l={{ length }}
{%- endfor %}
{%- endmacro %}
{% macro mos(name, drain, gate, source, body, device, size) -%}
{%- for finger in range(size.fingers) -%}
{{ "\n" if not loop.first }}X{{ name }}{{ "_" ~ finger if size.fingers > 1 }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ device }} w={{ size.w }} l={{ size.l }}
{%- endfor %}
{%- endmacro %}
.subckt {{ name }}_comparator INP INN OUT BIASN VDD VSS
* input pair and mirror load, first stage output follows INP
{{ mos("in_p", "load", "INP", "tail", "VSS", "nfet_01v8_lvt", s.comparator_input) }}
{{ mos("in_n", "first", "INN", "tail", "VSS", "nfet_01v8_lvt", s.comparator_input) }}
{{ mos("load_d", "load", "load", "VDD", "VDD", "pfet_01v8_lvt", s.comparator_load) }}
{{ mos("load_m", "first", "load", "VDD", "VDD", "pfet_01v8_lvt", s.comparator_load) }}
{{ mos("tail", "tail", "BIASN", "VSS", "VSS", "nfet_01v8_lvt", s.comparator_tail) }}
* second stage, so OUT is low while INP is above INN
{{ mos("gain_p", "OUT", "first", "VDD", "VDD", "pfet_01v8_lvt", s.comparator_gain) }}
{{ mos("gain_n", "OUT", "BIASN", "VSS", "VSS", "nfet_01v8_lvt", s.comparator_sink) }}
.ends {{ name }}_comparator

.subckt {{ name }}_flag IN READY SENSE FLAG FLAG_B VDD VSS
* FLAG = not IN and READY, FLAG_B its complement
{{ mos("inv_p", "high", "IN", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("inv_n", "high", "IN", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("nand_pa", "FLAG_B", "high", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("nand_pb", "FLAG_B", "READY", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("nand_na", "FLAG_B", "high", "stack", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("nand_nb", "stack", "READY", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
* a standard pfet drives FLAG, so that its leakage never lifts FLAG while VDD is too low for logic
{{ mos("out_p", "FLAG", "FLAG_B", "VDD", "VDD", "pfet_01v8", s.output_p) }}
{{ mos("out_n", "FLAG", "FLAG_B", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("hold", "FLAG", "SENSE", "VSS", "VSS", "nfet_01v8_lvt", s.hold) }}
* a gate capacitor to VSS outweighs the pfet's coupling from VDD while VDD rises
{{ mos("hold_cap", "VSS", "FLAG", "VSS", "VSS", "nfet_01v8", s.hold_cap) }}
.ends {{ name }}_flag

.subckt {{ name }} VDD VSS READ_OK WRITE_OK
* core sources
{%- for branch in ("a", "b", "VREF") %}
{{ mos("src_" ~ branch|lower, branch, "gate", "VDD", "VDD", "pfet_01v8_lvt", s.core_source) }}
{%- endfor %}
{{ mos("gate_cap", "VDD", "gate", "VDD", "VDD", "pfet_01v8_lvt", s.gate_cap) }}
* a is slowed below b, because its path to gate skips the mirror and feeds back positively
{{ mos("a_cap", "VSS", "a", "VSS", "VSS", "nfet_01v8", s.a_cap) }}

* pnp 1:8 and resistors
Xq_unit VSS VSS a sky130_fd_pr__pnp_05v5_{{ s.pnp_emitter }}
{%- for index in range(s.pnp_ratio) %}
Xq_eight{{ index }} VSS VSS e8 sky130_fd_pr__pnp_05v5_{{ s.pnp_emitter }}
{%- endfor %}
{{ string("r_ptat", "b", "e8", s.ptat.segments, s.ptat.length) }}
{{ string("r_ctat_a", "a", "VSS", s.ctat.segments, s.ctat.length) }}
{{ string("r_ctat_b", "b", "VSS", s.ctat.segments, s.ctat.length) }}
{{ string("r_ref", "VREF", "VSS", s.ref.segments, s.ref.length) }}

* amplifier, b on the diode side so that gate rises with b - a
{{ mos("amp_b", "amp_load", "b", "amp_tail", "VSS", "nfet_01v8_lvt", s.amp_input) }}
{{ mos("amp_a", "gate", "a", "amp_tail", "VSS", "nfet_01v8_lvt", s.amp_input) }}
{{ mos("amp_ld", "amp_load", "amp_load", "VDD", "VDD", "pfet_01v8_lvt", s.amp_load) }}
{{ mos("amp_lm", "gate", "amp_load", "VDD", "VDD", "pfet_01v8_lvt", s.amp_load) }}
{{ mos("amp_tail", "amp_tail", "biasn", "VSS", "VSS", "nfet_01v8_lvt", s.bias_sink) }}

* bias of the amplifier and comparators, from a resistor so that it never follows the core current
{{ string("r_bias", "VDD", "biasn", s.bias.segments, s.bias.length) }}
{{ mos("bias_diode", "biasn", "biasn", "VSS", "VSS", "nfet_01v8_lvt", s.bias_diode) }}

* ready detector and start-up: sense is high while VREF is low, and then pulls the core's gate down
{{ string("r_sense", "VDD", "sense", s.sense.segments, s.sense.length) }}
{{ mos("sense_down", "sense", "VREF", "VSS", "VSS", "nfet_01v8_lvt", s.sense_down) }}
{{ mos("kick", "gate", "sense", "VSS", "VSS", "nfet_01v8", s.kick) }}

* delay: a resistor charges delay, and sense empties it at once
{{ string("r_delay", "VDD", "delay", s.delay.segments, s.delay.length) }}
{{ mos("reset", "delay", "sense", "VSS", "VSS", "nfet_01v8_lvt", s.reset) }}
{{ mos("delay_cap", "VSS", "delay", "VSS", "VSS", "nfet_01v8", s.delay_cap) }}
{{ mos("ready_bp", "ready_b", "delay", "VDD", "VDD", "pfet_01v8_lvt", s.logic_p) }}
{{ mos("ready_bn", "ready_b", "delay", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("ready_p", "READY", "ready_b", "VDD", "VDD", "pfet_01v8", s.output_p) }}
{{ mos("ready_n", "READY", "ready_b", "VSS", "VSS", "nfet_01v8_lvt", s.logic_n) }}
{{ mos("ready_hold", "READY", "sense", "VSS", "VSS", "nfet_01v8_lvt", s.hold) }}
{{ mos("ready_cap", "VSS", "READY", "VSS", "VSS", "nfet_01v8", s.hold_cap) }}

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
Xflag_read read_first READY sense READ_OK read_b VDD VSS {{ name }}_flag
Xflag_write write_first READY sense WRITE_OK write_b VDD VSS {{ name }}_flag
.ends {{ name }}
