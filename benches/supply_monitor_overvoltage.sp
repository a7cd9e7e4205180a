* supply_monitor_overvoltage: largest VGS, VGD or VDS of any MOS with VDD held at 3.2 V
* Written by amprect.benches from templates/benches/monitor_hold.sp.j2; edit the template, not this file.

Vdd vdd 0 pwl(0 0 1e-05 3.2)
Xdut vdd 0 read_ok write_ok supply_monitor
.option method=gear
* The kit's res_xhigh_po body passes through zero ohms near 80 V across a segment, which gives the DC
* solution a false root with the taps near 84 and 135 V. Starting the divider at 0 V keeps the solver off it.
.nodeset v(xdut.tap_read)=0 v(xdut.tap_write)=0 v(xdut.hyst_read)=0 v(xdut.hyst_write)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let transients = 0
let simulated = 0

* rise, then hold until the reference and the flags have settled; only the end is written
tran 5e-07 6e-05 5e-05 5e-07
let transients = transients + 1
let simulated = simulated + 6e-05

* terminal voltages of every MOS of the schematic
let src_a_0_gs = v(xdut.gate) - v(vdd)
let src_a_0_gd = v(xdut.gate) - v(xdut.a)
let src_a_0_ds = v(xdut.a) - v(vdd)
let src_a_1_gs = v(xdut.gate) - v(vdd)
let src_a_1_gd = v(xdut.gate) - v(xdut.a)
let src_a_1_ds = v(xdut.a) - v(vdd)
let src_a_2_gs = v(xdut.gate) - v(vdd)
let src_a_2_gd = v(xdut.gate) - v(xdut.a)
let src_a_2_ds = v(xdut.a) - v(vdd)
let src_a_3_gs = v(xdut.gate) - v(vdd)
let src_a_3_gd = v(xdut.gate) - v(xdut.a)
let src_a_3_ds = v(xdut.a) - v(vdd)
let src_b_0_gs = v(xdut.gate) - v(vdd)
let src_b_0_gd = v(xdut.gate) - v(xdut.b)
let src_b_0_ds = v(xdut.b) - v(vdd)
let src_b_1_gs = v(xdut.gate) - v(vdd)
let src_b_1_gd = v(xdut.gate) - v(xdut.b)
let src_b_1_ds = v(xdut.b) - v(vdd)
let src_b_2_gs = v(xdut.gate) - v(vdd)
let src_b_2_gd = v(xdut.gate) - v(xdut.b)
let src_b_2_ds = v(xdut.b) - v(vdd)
let src_b_3_gs = v(xdut.gate) - v(vdd)
let src_b_3_gd = v(xdut.gate) - v(xdut.b)
let src_b_3_ds = v(xdut.b) - v(vdd)
let src_vref_0_gs = v(xdut.gate) - v(vdd)
let src_vref_0_gd = v(xdut.gate) - v(xdut.vref)
let src_vref_0_ds = v(xdut.vref) - v(vdd)
let src_vref_1_gs = v(xdut.gate) - v(vdd)
let src_vref_1_gd = v(xdut.gate) - v(xdut.vref)
let src_vref_1_ds = v(xdut.vref) - v(vdd)
let src_vref_2_gs = v(xdut.gate) - v(vdd)
let src_vref_2_gd = v(xdut.gate) - v(xdut.vref)
let src_vref_2_ds = v(xdut.vref) - v(vdd)
let src_vref_3_gs = v(xdut.gate) - v(vdd)
let src_vref_3_gd = v(xdut.gate) - v(xdut.vref)
let src_vref_3_ds = v(xdut.vref) - v(vdd)
let gate_cap_gs = v(xdut.gate) - v(vdd)
let gate_cap_gd = v(xdut.gate) - v(vdd)
let gate_cap_ds = v(vdd) - v(vdd)
let a_cap_0_gs = v(xdut.a) - 0
let a_cap_0_gd = v(xdut.a) - 0
let a_cap_0_ds = 0 - 0
let a_cap_1_gs = v(xdut.a) - 0
let a_cap_1_gd = v(xdut.a) - 0
let a_cap_1_ds = 0 - 0
let a_cap_2_gs = v(xdut.a) - 0
let a_cap_2_gd = v(xdut.a) - 0
let a_cap_2_ds = 0 - 0
let a_cap_3_gs = v(xdut.a) - 0
let a_cap_3_gd = v(xdut.a) - 0
let a_cap_3_ds = 0 - 0
let amp_b_gs = v(xdut.b) - v(xdut.amp_tail)
let amp_b_gd = v(xdut.b) - v(xdut.amp_load)
let amp_b_ds = v(xdut.amp_load) - v(xdut.amp_tail)
let amp_a_gs = v(xdut.a) - v(xdut.amp_tail)
let amp_a_gd = v(xdut.a) - v(xdut.gate)
let amp_a_ds = v(xdut.gate) - v(xdut.amp_tail)
let amp_ld_0_gs = v(xdut.amp_load) - v(vdd)
let amp_ld_0_gd = v(xdut.amp_load) - v(xdut.amp_load)
let amp_ld_0_ds = v(xdut.amp_load) - v(vdd)
let amp_ld_1_gs = v(xdut.amp_load) - v(vdd)
let amp_ld_1_gd = v(xdut.amp_load) - v(xdut.amp_load)
let amp_ld_1_ds = v(xdut.amp_load) - v(vdd)
let amp_lm_0_gs = v(xdut.amp_load) - v(vdd)
let amp_lm_0_gd = v(xdut.amp_load) - v(xdut.gate)
let amp_lm_0_ds = v(xdut.gate) - v(vdd)
let amp_lm_1_gs = v(xdut.amp_load) - v(vdd)
let amp_lm_1_gd = v(xdut.amp_load) - v(xdut.gate)
let amp_lm_1_ds = v(xdut.gate) - v(vdd)
let amp_tail_gs = v(xdut.biasn) - 0
let amp_tail_gd = v(xdut.biasn) - v(xdut.amp_tail)
let amp_tail_ds = v(xdut.amp_tail) - 0
let bias_diode_gs = v(xdut.biasn) - 0
let bias_diode_gd = v(xdut.biasn) - v(xdut.biasn)
let bias_diode_ds = v(xdut.biasn) - 0
let sense_down_gs = v(xdut.vref) - 0
let sense_down_gd = v(xdut.vref) - v(xdut.sense)
let sense_down_ds = v(xdut.sense) - 0
let kick_gs = v(xdut.sense) - 0
let kick_gd = v(xdut.sense) - v(xdut.gate)
let kick_ds = v(xdut.gate) - 0
let reset_gs = v(xdut.sense) - 0
let reset_gd = v(xdut.sense) - v(xdut.delay)
let reset_ds = v(xdut.delay) - 0
let delay_cap_0_gs = v(xdut.delay) - 0
let delay_cap_0_gd = v(xdut.delay) - 0
let delay_cap_0_ds = 0 - 0
let delay_cap_1_gs = v(xdut.delay) - 0
let delay_cap_1_gd = v(xdut.delay) - 0
let delay_cap_1_ds = 0 - 0
let delay_cap_2_gs = v(xdut.delay) - 0
let delay_cap_2_gd = v(xdut.delay) - 0
let delay_cap_2_ds = 0 - 0
let delay_cap_3_gs = v(xdut.delay) - 0
let delay_cap_3_gd = v(xdut.delay) - 0
let delay_cap_3_ds = 0 - 0
let ready_bp_gs = v(xdut.delay) - v(vdd)
let ready_bp_gd = v(xdut.delay) - v(xdut.ready_b)
let ready_bp_ds = v(xdut.ready_b) - v(vdd)
let ready_bn_gs = v(xdut.delay) - 0
let ready_bn_gd = v(xdut.delay) - v(xdut.ready_b)
let ready_bn_ds = v(xdut.ready_b) - 0
let ready_p_gs = v(xdut.ready_b) - v(vdd)
let ready_p_gd = v(xdut.ready_b) - v(xdut.ready)
let ready_p_ds = v(xdut.ready) - v(vdd)
let ready_n_gs = v(xdut.ready_b) - 0
let ready_n_gd = v(xdut.ready_b) - v(xdut.ready)
let ready_n_ds = v(xdut.ready) - 0
let ready_hold_gs = v(xdut.sense) - 0
let ready_hold_gd = v(xdut.sense) - v(xdut.ready)
let ready_hold_ds = v(xdut.ready) - 0
let ready_cap_gs = v(xdut.ready) - 0
let ready_cap_gd = v(xdut.ready) - 0
let ready_cap_ds = 0 - 0
let short_read_gs = v(xdut.read_b) - v(xdut.hyst_write)
let short_read_gd = v(xdut.read_b) - v(xdut.hyst_read)
let short_read_ds = v(xdut.hyst_read) - v(xdut.hyst_write)
let short_write_gs = v(xdut.write_b) - 0
let short_write_gd = v(xdut.write_b) - v(xdut.hyst_write)
let short_write_ds = v(xdut.hyst_write) - 0
let cmp_read_in_p_gs = v(xdut.tap_read) - v(xdut.xcmp_read.tail)
let cmp_read_in_p_gd = v(xdut.tap_read) - v(xdut.xcmp_read.load)
let cmp_read_in_p_ds = v(xdut.xcmp_read.load) - v(xdut.xcmp_read.tail)
let cmp_read_in_n_gs = v(xdut.vref) - v(xdut.xcmp_read.tail)
let cmp_read_in_n_gd = v(xdut.vref) - v(xdut.xcmp_read.first)
let cmp_read_in_n_ds = v(xdut.xcmp_read.first) - v(xdut.xcmp_read.tail)
let cmp_read_load_d_gs = v(xdut.xcmp_read.load) - v(vdd)
let cmp_read_load_d_gd = v(xdut.xcmp_read.load) - v(xdut.xcmp_read.load)
let cmp_read_load_d_ds = v(xdut.xcmp_read.load) - v(vdd)
let cmp_read_load_m_gs = v(xdut.xcmp_read.load) - v(vdd)
let cmp_read_load_m_gd = v(xdut.xcmp_read.load) - v(xdut.xcmp_read.first)
let cmp_read_load_m_ds = v(xdut.xcmp_read.first) - v(vdd)
let cmp_read_tail_gs = v(xdut.biasn) - 0
let cmp_read_tail_gd = v(xdut.biasn) - v(xdut.xcmp_read.tail)
let cmp_read_tail_ds = v(xdut.xcmp_read.tail) - 0
let cmp_read_gain_p_gs = v(xdut.xcmp_read.first) - v(vdd)
let cmp_read_gain_p_gd = v(xdut.xcmp_read.first) - v(xdut.read_first)
let cmp_read_gain_p_ds = v(xdut.read_first) - v(vdd)
let cmp_read_gain_n_gs = v(xdut.biasn) - 0
let cmp_read_gain_n_gd = v(xdut.biasn) - v(xdut.read_first)
let cmp_read_gain_n_ds = v(xdut.read_first) - 0
let cmp_write_in_p_gs = v(xdut.tap_write) - v(xdut.xcmp_write.tail)
let cmp_write_in_p_gd = v(xdut.tap_write) - v(xdut.xcmp_write.load)
let cmp_write_in_p_ds = v(xdut.xcmp_write.load) - v(xdut.xcmp_write.tail)
let cmp_write_in_n_gs = v(xdut.vref) - v(xdut.xcmp_write.tail)
let cmp_write_in_n_gd = v(xdut.vref) - v(xdut.xcmp_write.first)
let cmp_write_in_n_ds = v(xdut.xcmp_write.first) - v(xdut.xcmp_write.tail)
let cmp_write_load_d_gs = v(xdut.xcmp_write.load) - v(vdd)
let cmp_write_load_d_gd = v(xdut.xcmp_write.load) - v(xdut.xcmp_write.load)
let cmp_write_load_d_ds = v(xdut.xcmp_write.load) - v(vdd)
let cmp_write_load_m_gs = v(xdut.xcmp_write.load) - v(vdd)
let cmp_write_load_m_gd = v(xdut.xcmp_write.load) - v(xdut.xcmp_write.first)
let cmp_write_load_m_ds = v(xdut.xcmp_write.first) - v(vdd)
let cmp_write_tail_gs = v(xdut.biasn) - 0
let cmp_write_tail_gd = v(xdut.biasn) - v(xdut.xcmp_write.tail)
let cmp_write_tail_ds = v(xdut.xcmp_write.tail) - 0
let cmp_write_gain_p_gs = v(xdut.xcmp_write.first) - v(vdd)
let cmp_write_gain_p_gd = v(xdut.xcmp_write.first) - v(xdut.write_first)
let cmp_write_gain_p_ds = v(xdut.write_first) - v(vdd)
let cmp_write_gain_n_gs = v(xdut.biasn) - 0
let cmp_write_gain_n_gd = v(xdut.biasn) - v(xdut.write_first)
let cmp_write_gain_n_ds = v(xdut.write_first) - 0
let flag_read_inv_p_gs = v(xdut.read_first) - v(vdd)
let flag_read_inv_p_gd = v(xdut.read_first) - v(xdut.xflag_read.high)
let flag_read_inv_p_ds = v(xdut.xflag_read.high) - v(vdd)
let flag_read_inv_n_gs = v(xdut.read_first) - 0
let flag_read_inv_n_gd = v(xdut.read_first) - v(xdut.xflag_read.high)
let flag_read_inv_n_ds = v(xdut.xflag_read.high) - 0
let flag_read_nand_pa_gs = v(xdut.xflag_read.high) - v(vdd)
let flag_read_nand_pa_gd = v(xdut.xflag_read.high) - v(xdut.read_b)
let flag_read_nand_pa_ds = v(xdut.read_b) - v(vdd)
let flag_read_nand_pb_gs = v(xdut.ready) - v(vdd)
let flag_read_nand_pb_gd = v(xdut.ready) - v(xdut.read_b)
let flag_read_nand_pb_ds = v(xdut.read_b) - v(vdd)
let flag_read_nand_na_gs = v(xdut.xflag_read.high) - v(xdut.xflag_read.stack)
let flag_read_nand_na_gd = v(xdut.xflag_read.high) - v(xdut.read_b)
let flag_read_nand_na_ds = v(xdut.read_b) - v(xdut.xflag_read.stack)
let flag_read_nand_nb_gs = v(xdut.ready) - 0
let flag_read_nand_nb_gd = v(xdut.ready) - v(xdut.xflag_read.stack)
let flag_read_nand_nb_ds = v(xdut.xflag_read.stack) - 0
let flag_read_out_p_gs = v(xdut.read_b) - v(vdd)
let flag_read_out_p_gd = v(xdut.read_b) - v(read_ok)
let flag_read_out_p_ds = v(read_ok) - v(vdd)
let flag_read_out_n_gs = v(xdut.read_b) - 0
let flag_read_out_n_gd = v(xdut.read_b) - v(read_ok)
let flag_read_out_n_ds = v(read_ok) - 0
let flag_read_hold_gs = v(xdut.sense) - 0
let flag_read_hold_gd = v(xdut.sense) - v(read_ok)
let flag_read_hold_ds = v(read_ok) - 0
let flag_read_hold_cap_gs = v(read_ok) - 0
let flag_read_hold_cap_gd = v(read_ok) - 0
let flag_read_hold_cap_ds = 0 - 0
let flag_write_inv_p_gs = v(xdut.write_first) - v(vdd)
let flag_write_inv_p_gd = v(xdut.write_first) - v(xdut.xflag_write.high)
let flag_write_inv_p_ds = v(xdut.xflag_write.high) - v(vdd)
let flag_write_inv_n_gs = v(xdut.write_first) - 0
let flag_write_inv_n_gd = v(xdut.write_first) - v(xdut.xflag_write.high)
let flag_write_inv_n_ds = v(xdut.xflag_write.high) - 0
let flag_write_nand_pa_gs = v(xdut.xflag_write.high) - v(vdd)
let flag_write_nand_pa_gd = v(xdut.xflag_write.high) - v(xdut.write_b)
let flag_write_nand_pa_ds = v(xdut.write_b) - v(vdd)
let flag_write_nand_pb_gs = v(xdut.ready) - v(vdd)
let flag_write_nand_pb_gd = v(xdut.ready) - v(xdut.write_b)
let flag_write_nand_pb_ds = v(xdut.write_b) - v(vdd)
let flag_write_nand_na_gs = v(xdut.xflag_write.high) - v(xdut.xflag_write.stack)
let flag_write_nand_na_gd = v(xdut.xflag_write.high) - v(xdut.write_b)
let flag_write_nand_na_ds = v(xdut.write_b) - v(xdut.xflag_write.stack)
let flag_write_nand_nb_gs = v(xdut.ready) - 0
let flag_write_nand_nb_gd = v(xdut.ready) - v(xdut.xflag_write.stack)
let flag_write_nand_nb_ds = v(xdut.xflag_write.stack) - 0
let flag_write_out_p_gs = v(xdut.write_b) - v(vdd)
let flag_write_out_p_gd = v(xdut.write_b) - v(write_ok)
let flag_write_out_p_ds = v(write_ok) - v(vdd)
let flag_write_out_n_gs = v(xdut.write_b) - 0
let flag_write_out_n_gd = v(xdut.write_b) - v(write_ok)
let flag_write_out_n_ds = v(write_ok) - 0
let flag_write_hold_gs = v(xdut.sense) - 0
let flag_write_hold_gd = v(xdut.sense) - v(write_ok)
let flag_write_hold_ds = v(write_ok) - 0
let flag_write_hold_cap_gs = v(write_ok) - 0
let flag_write_hold_cap_gd = v(write_ok) - 0
let flag_write_hold_cap_ds = 0 - 0
wrdata overvoltage.dat vdd src_a_0_gs src_a_0_gd src_a_0_ds src_a_1_gs src_a_1_gd src_a_1_ds src_a_2_gs src_a_2_gd src_a_2_ds src_a_3_gs src_a_3_gd src_a_3_ds src_b_0_gs src_b_0_gd src_b_0_ds src_b_1_gs src_b_1_gd src_b_1_ds src_b_2_gs src_b_2_gd src_b_2_ds src_b_3_gs src_b_3_gd src_b_3_ds src_vref_0_gs src_vref_0_gd src_vref_0_ds src_vref_1_gs src_vref_1_gd src_vref_1_ds src_vref_2_gs src_vref_2_gd src_vref_2_ds src_vref_3_gs src_vref_3_gd src_vref_3_ds gate_cap_gs gate_cap_gd gate_cap_ds a_cap_0_gs a_cap_0_gd a_cap_0_ds a_cap_1_gs a_cap_1_gd a_cap_1_ds a_cap_2_gs a_cap_2_gd a_cap_2_ds a_cap_3_gs a_cap_3_gd a_cap_3_ds amp_b_gs amp_b_gd amp_b_ds amp_a_gs amp_a_gd amp_a_ds amp_ld_0_gs amp_ld_0_gd amp_ld_0_ds amp_ld_1_gs amp_ld_1_gd amp_ld_1_ds amp_lm_0_gs amp_lm_0_gd amp_lm_0_ds amp_lm_1_gs amp_lm_1_gd amp_lm_1_ds amp_tail_gs amp_tail_gd amp_tail_ds bias_diode_gs bias_diode_gd bias_diode_ds sense_down_gs sense_down_gd sense_down_ds kick_gs kick_gd kick_ds reset_gs reset_gd reset_ds delay_cap_0_gs delay_cap_0_gd delay_cap_0_ds delay_cap_1_gs delay_cap_1_gd delay_cap_1_ds delay_cap_2_gs delay_cap_2_gd delay_cap_2_ds delay_cap_3_gs delay_cap_3_gd delay_cap_3_ds ready_bp_gs ready_bp_gd ready_bp_ds ready_bn_gs ready_bn_gd ready_bn_ds ready_p_gs ready_p_gd ready_p_ds ready_n_gs ready_n_gd ready_n_ds ready_hold_gs ready_hold_gd ready_hold_ds ready_cap_gs ready_cap_gd ready_cap_ds short_read_gs short_read_gd short_read_ds short_write_gs short_write_gd short_write_ds cmp_read_in_p_gs cmp_read_in_p_gd cmp_read_in_p_ds cmp_read_in_n_gs cmp_read_in_n_gd cmp_read_in_n_ds cmp_read_load_d_gs cmp_read_load_d_gd cmp_read_load_d_ds cmp_read_load_m_gs cmp_read_load_m_gd cmp_read_load_m_ds cmp_read_tail_gs cmp_read_tail_gd cmp_read_tail_ds cmp_read_gain_p_gs cmp_read_gain_p_gd cmp_read_gain_p_ds cmp_read_gain_n_gs cmp_read_gain_n_gd cmp_read_gain_n_ds cmp_write_in_p_gs cmp_write_in_p_gd cmp_write_in_p_ds cmp_write_in_n_gs cmp_write_in_n_gd cmp_write_in_n_ds cmp_write_load_d_gs cmp_write_load_d_gd cmp_write_load_d_ds cmp_write_load_m_gs cmp_write_load_m_gd cmp_write_load_m_ds cmp_write_tail_gs cmp_write_tail_gd cmp_write_tail_ds cmp_write_gain_p_gs cmp_write_gain_p_gd cmp_write_gain_p_ds cmp_write_gain_n_gs cmp_write_gain_n_gd cmp_write_gain_n_ds flag_read_inv_p_gs flag_read_inv_p_gd flag_read_inv_p_ds flag_read_inv_n_gs flag_read_inv_n_gd flag_read_inv_n_ds flag_read_nand_pa_gs flag_read_nand_pa_gd flag_read_nand_pa_ds flag_read_nand_pb_gs flag_read_nand_pb_gd flag_read_nand_pb_ds flag_read_nand_na_gs flag_read_nand_na_gd flag_read_nand_na_ds flag_read_nand_nb_gs flag_read_nand_nb_gd flag_read_nand_nb_ds flag_read_out_p_gs flag_read_out_p_gd flag_read_out_p_ds flag_read_out_n_gs flag_read_out_n_gd flag_read_out_n_ds flag_read_hold_gs flag_read_hold_gd flag_read_hold_ds flag_read_hold_cap_gs flag_read_hold_cap_gd flag_read_hold_cap_ds flag_write_inv_p_gs flag_write_inv_p_gd flag_write_inv_p_ds flag_write_inv_n_gs flag_write_inv_n_gd flag_write_inv_n_ds flag_write_nand_pa_gs flag_write_nand_pa_gd flag_write_nand_pa_ds flag_write_nand_pb_gs flag_write_nand_pb_gd flag_write_nand_pb_ds flag_write_nand_na_gs flag_write_nand_na_gd flag_write_nand_na_ds flag_write_nand_nb_gs flag_write_nand_nb_gd flag_write_nand_nb_ds flag_write_out_p_gs flag_write_out_p_gd flag_write_out_p_ds flag_write_out_n_gs flag_write_out_n_gd flag_write_out_n_ds flag_write_hold_gs flag_write_hold_gd flag_write_hold_ds flag_write_hold_cap_gs flag_write_hold_cap_gd flag_write_hold_cap_ds
let microseconds = simulated*1e6
echo "transients = $&transients"
echo "simulated_us = $&microseconds"
.endc
.end
