RIEVA settling of each integrator in a stretched integration phase
.include ../spice/rieva.spice

* copy a: int_bp under test stepped up, int_lp as its load, Cc1 driven by a held int_lp
xclock_a clk a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db a_p2_out vdd 0 clockgen
xbias_a iref_a a_vbp a_vbpc a_vbnc a_vbn vdd 0 bias
xband_a in_a a_fb out_a a_bp_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear_late a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_bp
xband_bank_a a_bp_c2l out_a range_sel vdd 0 range_bank
xlow_a out_a a_lp a_lp_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_lp
xlow_bank_a a_lp_c2l a_lp range_sel vdd 0 range_bank
xdrive_a hold_a a_fb a_fb_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_lp
xdrive_bank_a a_fb_c2l a_fb range_sel vdd 0 range_bank
cload_a out_a 0 0.5p
cpad_a a_lp 0 0.1p
cpad_drive_a a_fb 0 0.1p
csample_a a_p2_out 0 0.5p

* copy d: copy a stepped down
xclock_d clk d_p1 d_p1b d_p1d d_p1db d_p2 d_p2b d_p2d d_p2db d_p2_out vdd 0 clockgen
xbias_d iref_d d_vbp d_vbpc d_vbnc d_vbn vdd 0 bias
xband_d in_d d_fb out_d d_bp_c2l vcm d_p1 d_p1b d_p1d d_p1db d_p2 d_p2b d_p2d d_p2db clear_late d_vbp d_vbpc d_vbnc d_vbn vdd 0 int_bp
xband_bank_d d_bp_c2l out_d range_sel vdd 0 range_bank
xlow_d out_d d_lp d_lp_c2l vcm d_p1 d_p1b d_p1d d_p1db d_p2 d_p2b d_p2d d_p2db clear d_vbp d_vbpc d_vbnc d_vbn vdd 0 int_lp
xlow_bank_d d_lp_c2l d_lp range_sel vdd 0 range_bank
xdrive_d hold_d d_fb d_fb_c2l vcm d_p1 d_p1b d_p1d d_p1db d_p2 d_p2b d_p2d d_p2db clear d_vbp d_vbpc d_vbnc d_vbn vdd 0 int_lp
xdrive_bank_d d_fb_c2l d_fb range_sel vdd 0 range_bank
cload_d out_d 0 0.5p
cpad_d d_lp 0 0.1p
cpad_drive_d d_fb 0 0.1p
csample_d d_p2_out 0 0.5p

* copies c and e: copies a and d built from int_bp's schematic cells. The drawn core is
* extracted flat and has no named devices, so these copies give the cascode currents of ota_bp.
xclock_c clk c_p1 c_p1b c_p1d c_p1db c_p2 c_p2b c_p2d c_p2db c_p2_out vdd 0 clockgen
xbias_c iref_c c_vbp c_vbpc c_vbnc c_vbn vdd 0 bias
xband_core_c c_sum c_inm out_c c_bp_c2l c_c4a vcm c_p1 c_p1b c_p2 c_p2b clear_late vdd 0 integrator
xband_c vcm c_inm out_c c_vbp c_vbpc c_vbnc c_vbn vdd 0 ota_bp
xband_branches_c c_sum in_c c_fb out_c vcm c_p1d c_p1db c_p2d c_p2db vdd 0 bp_branches
xband_load_c out_c 0 noise_load
xband_wires_c c_sum c_inm out_c c_bp_c2l 0 wire_estimate
xband_bank_c c_bp_c2l out_c range_sel vdd 0 range_bank
xlow_c out_c c_lp c_lp_c2l vcm c_p1 c_p1b c_p1d c_p1db c_p2 c_p2b c_p2d c_p2db clear c_vbp c_vbpc c_vbnc c_vbn vdd 0 int_lp
xlow_bank_c c_lp_c2l c_lp range_sel vdd 0 range_bank
xdrive_c hold_c c_fb c_fb_c2l vcm c_p1 c_p1b c_p1d c_p1db c_p2 c_p2b c_p2d c_p2db clear c_vbp c_vbpc c_vbnc c_vbn vdd 0 int_lp
xdrive_bank_c c_fb_c2l c_fb range_sel vdd 0 range_bank
cload_c out_c 0 0.5p
cpad_c c_lp 0 0.1p
cpad_drive_c c_fb 0 0.1p
csample_c c_p2_out 0 0.5p

xclock_e clk e_p1 e_p1b e_p1d e_p1db e_p2 e_p2b e_p2d e_p2db e_p2_out vdd 0 clockgen
xbias_e iref_e e_vbp e_vbpc e_vbnc e_vbn vdd 0 bias
xband_core_e e_sum e_inm out_e e_bp_c2l e_c4a vcm e_p1 e_p1b e_p2 e_p2b clear_late vdd 0 integrator
xband_e vcm e_inm out_e e_vbp e_vbpc e_vbnc e_vbn vdd 0 ota_bp
xband_branches_e e_sum in_e e_fb out_e vcm e_p1d e_p1db e_p2d e_p2db vdd 0 bp_branches
xband_load_e out_e 0 noise_load
xband_wires_e e_sum e_inm out_e e_bp_c2l 0 wire_estimate
xband_bank_e e_bp_c2l out_e range_sel vdd 0 range_bank
xlow_e out_e e_lp e_lp_c2l vcm e_p1 e_p1b e_p1d e_p1db e_p2 e_p2b e_p2d e_p2db clear e_vbp e_vbpc e_vbnc e_vbn vdd 0 int_lp
xlow_bank_e e_lp_c2l e_lp range_sel vdd 0 range_bank
xdrive_e hold_e e_fb e_fb_c2l vcm e_p1 e_p1b e_p1d e_p1db e_p2 e_p2b e_p2d e_p2db clear e_vbp e_vbpc e_vbnc e_vbn vdd 0 int_lp
xdrive_bank_e e_fb_c2l e_fb range_sel vdd 0 range_bank
cload_e out_e 0 0.5p
cpad_e e_lp 0 0.1p
cpad_drive_e e_fb 0 0.1p
csample_e e_p2_out 0 0.5p

* copies b and f: int_lp under test stepped up and down, int_bp as its load
xclock_b clk b_p1 b_p1b b_p1d b_p1db b_p2 b_p2b b_p2d b_p2db b_p2_out vdd 0 clockgen
xbias_b iref_b b_vbp b_vbpc b_vbnc b_vbn vdd 0 bias
xlow_b in_b out_b b_lp_c2l vcm b_p1 b_p1b b_p1d b_p1db b_p2 b_p2b b_p2d b_p2db clear b_vbp b_vbpc b_vbnc b_vbn vdd 0 int_lp
xlow_bank_b b_lp_c2l out_b range_sel vdd 0 range_bank
xband_b vcm out_b b_bp b_bp_c2l vcm b_p1 b_p1b b_p1d b_p1db b_p2 b_p2b b_p2d b_p2db clear b_vbp b_vbpc b_vbnc b_vbn vdd 0 int_bp
xband_bank_b b_bp_c2l b_bp range_sel vdd 0 range_bank
cload_b b_bp 0 0.5p
cpad_b out_b 0 0.1p
csample_b b_p2_out 0 0.5p

xclock_f clk f_p1 f_p1b f_p1d f_p1db f_p2 f_p2b f_p2d f_p2db f_p2_out vdd 0 clockgen
xbias_f iref_f f_vbp f_vbpc f_vbnc f_vbn vdd 0 bias
xlow_f in_f out_f f_lp_c2l vcm f_p1 f_p1b f_p1d f_p1db f_p2 f_p2b f_p2d f_p2db clear f_vbp f_vbpc f_vbnc f_vbn vdd 0 int_lp
xlow_bank_f f_lp_c2l out_f range_sel vdd 0 range_bank
xband_f vcm out_f f_bp f_bp_c2l vcm f_p1 f_p1b f_p1d f_p1db f_p2 f_p2b f_p2d f_p2db clear f_vbp f_vbpc f_vbnc f_vbn vdd 0 int_bp
xband_bank_f f_bp_c2l f_bp range_sel vdd 0 range_bank
cload_f f_bp 0 0.5p
cpad_f out_f 0 0.1p
csample_f f_p2_out 0 0.5p

* supply, references and virtual ground with its decoupling
vsupply vdd 0 {vdd}
iref_source_a vdd iref_a 100n
iref_source_b vdd iref_b 100n
iref_source_c vdd iref_c 100n
iref_source_d vdd iref_d 100n
iref_source_e vdd iref_e 100n
iref_source_f vdd iref_f 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10k
xvcm_1 vcm 0 cap_cmim w=30u l=30u
xvcm_2 vcm 0 cap_cmim w=30u l=30u
xvcm_3 vcm 0 cap_cmim w=30u l=30u
xvcm_4 vcm 0 cap_cmim w=30u l=30u
vrange range_source 0 {range_sel*vdd}
rrange range_source range_sel 1k

* clears
* Every integrator leaves clear as the first full p1 ends. int_bp under test leaves it as the
* stretched p1 ends, one period before its stretched phase, so that the held int_lp on Cc1 has
* moved it by one step only.
vclear clear_source 0 pwl(0 {vdd} 24.99u {vdd} 25u 0)
rclear clear_source clear 1k
vclear_late clear_late_source 0 pwl(0 {vdd} 99.99u {vdd} 100u 0)
rclear_late clear_late_source clear_late 1k

* clock with p1 stretched at 37.5 us and p2 at 125 us
.include clock_settling.spice
rclk clk_source clk 1k

* held int_lp outputs
* An ideal switch holds C2 of each driving int_lp (with its bank at range_sel 1) at 150 mV from
* its output through the p2 after clear, and the int_lp carries that level to its output in the
* stretched p1, in one period where integrating a constant input took 12. fpreset draws the
* switch current off the output again, because the holding amplifier can't absorb that charge
* (at range_sel 1 it drove the output into the junctions and pulled vcm below ground).
.model preset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12
vpreset preset_on 0 pwl(0 0 25.1u 0 25.11u {vdd} 37.39u {vdd} 37.4u 0)
bpreset_a preset_a 0 v=v(a_fb)+0.15
vpreset_a preset_a preset_sense_a 0
spreset_a a_fb_c2l preset_sense_a preset_on 0 preset_switch
fpreset_a a_fb 0 vpreset_a 1
bpreset_c preset_c 0 v=v(c_fb)+0.15
vpreset_c preset_c preset_sense_c 0
spreset_c c_fb_c2l preset_sense_c preset_on 0 preset_switch
fpreset_c c_fb 0 vpreset_c 1
bpreset_d preset_d 0 v=v(d_fb)-0.15
vpreset_d preset_d preset_sense_d 0
spreset_d d_fb_c2l preset_sense_d preset_on 0 preset_switch
fpreset_d d_fb 0 vpreset_d 1
bpreset_e preset_e 0 v=v(e_fb)-0.15
vpreset_e preset_e preset_sense_e 0
spreset_e e_fb_c2l preset_sense_e preset_on 0 preset_switch
fpreset_e e_fb 0 vpreset_e 1
vhold hold_source 0 {vcm}
rhold_a hold_source hold_a 10k
rhold_c hold_source hold_c 10k
rhold_d hold_source hold_d 10k
rhold_e hold_source hold_e 10k

* steps of 150 mV, aligned so that the charges of the input and Cc1 branches add
vin_up in_up_source 0 pwl(0 {vcm} 112.52u {vcm} 112.53u {vcm+0.15})
rin_a in_up_source in_a 10k
rin_c in_up_source in_c 10k
vin_down in_down_source 0 pwl(0 {vcm} 112.52u {vcm} 112.53u {vcm-0.15})
rin_d in_down_source in_d 10k
rin_e in_down_source in_e 10k
vin_b in_b_source 0 pwl(0 {vcm} 25.02u {vcm} 25.03u {vcm+0.15} 99.99u {vcm+0.15} 100u {vcm})
rin_b in_b_source in_b 10k
vin_f in_f_source 0 pwl(0 {vcm} 25.02u {vcm} 25.03u {vcm-0.15} 99.99u {vcm-0.15} 100u {vcm})
rin_f in_f_source in_f 10k

.control
* start from empty capacitors: the operating point of the floating
* plates is undefined, and the transient fallback left states that stalled ngspice at later clock edges
save v(out_a) v(a_p2) v(out_d) v(d_p2) v(out_b) v(b_p1) v(out_f) v(f_p1) v(out_c) v(c_p2) v(out_e) v(e_p2)
save v(a_fb) v(d_fb) v(c_fb) v(e_fb)
* drain currents of the four cascodes of each ota, for the least current during the steps
save @n.xband_c.xcas_p.nsg13_lv_pmos[ids] @n.xband_c.xcas_m.nsg13_lv_pmos[ids] @n.xband_c.xncas_p.nsg13_lv_nmos[ids] @n.xband_c.xncas_m.nsg13_lv_nmos[ids]
save @n.xband_e.xcas_p.nsg13_lv_pmos[ids] @n.xband_e.xcas_m.nsg13_lv_pmos[ids] @n.xband_e.xncas_p.nsg13_lv_nmos[ids] @n.xband_e.xncas_m.nsg13_lv_nmos[ids]
save @n.xlow_b.xamp.xcas_p.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xcas_m.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xncas_p.nsg13_lv_nmos[ids] @n.xlow_b.xamp.xncas_m.nsg13_lv_nmos[ids]
save @n.xlow_f.xamp.xcas_p.nsg13_lv_pmos[ids] @n.xlow_f.xamp.xcas_m.nsg13_lv_pmos[ids] @n.xlow_f.xamp.xncas_p.nsg13_lv_nmos[ids] @n.xlow_f.xamp.xncas_m.nsg13_lv_nmos[ids]
tran 20n 188.5u 30u 2u uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(out_a) v(a_p2) v(out_d) v(d_p2) v(out_b) v(b_p1) v(out_f) v(f_p1) v(out_c) v(c_p2) v(out_e) v(e_p2) v(a_fb) v(d_fb) v(c_fb) v(e_fb)
wrdata cascodes.txt @n.xband_c.xcas_p.nsg13_lv_pmos[ids] @n.xband_c.xcas_m.nsg13_lv_pmos[ids] @n.xband_c.xncas_p.nsg13_lv_nmos[ids] @n.xband_c.xncas_m.nsg13_lv_nmos[ids] @n.xband_e.xcas_p.nsg13_lv_pmos[ids] @n.xband_e.xcas_m.nsg13_lv_pmos[ids] @n.xband_e.xncas_p.nsg13_lv_nmos[ids] @n.xband_e.xncas_m.nsg13_lv_nmos[ids] @n.xlow_b.xamp.xcas_p.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xcas_m.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xncas_p.nsg13_lv_nmos[ids] @n.xlow_b.xamp.xncas_m.nsg13_lv_nmos[ids] @n.xlow_f.xamp.xcas_p.nsg13_lv_pmos[ids] @n.xlow_f.xamp.xcas_m.nsg13_lv_pmos[ids] @n.xlow_f.xamp.xncas_p.nsg13_lv_nmos[ids] @n.xlow_f.xamp.xncas_m.nsg13_lv_nmos[ids]
.endc
.end
