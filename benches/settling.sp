RIEVA settling of each integrator in a stretched integration phase
.include ../spice/rieva.spice

* copy a: int_bp under test, int_lp as its load
xclock_a clk a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db a_p2_out vdd 0 clockgen
xbias_a iref_a a_vbp a_vbpc a_vbnc a_vbn vdd 0 bias
xband_a in_a fb_a out_a a_bp_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_bp
xband_bank_a a_bp_c2l out_a range_sel vdd 0 range_bank
xlow_a out_a a_lp a_lp_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_lp
xlow_bank_a a_lp_c2l a_lp range_sel vdd 0 range_bank
cload_a out_a 0 0.5p
cpad_a a_lp 0 0.1p
csample_a a_p2_out 0 0.5p

* copy b: int_lp under test, int_bp as its load
xclock_b clk b_p1 b_p1b b_p1d b_p1db b_p2 b_p2b b_p2d b_p2db b_p2_out vdd 0 clockgen
xbias_b iref_b b_vbp b_vbpc b_vbnc b_vbn vdd 0 bias
xlow_b in_b out_b b_lp_c2l vcm b_p1 b_p1b b_p1d b_p1db b_p2 b_p2b b_p2d b_p2db clear b_vbp b_vbpc b_vbnc b_vbn vdd 0 int_lp
xlow_bank_b b_lp_c2l out_b range_sel vdd 0 range_bank
xband_b vcm out_b b_bp b_bp_c2l vcm b_p1 b_p1b b_p1d b_p1db b_p2 b_p2b b_p2d b_p2db clear b_vbp b_vbpc b_vbnc b_vbn vdd 0 int_bp
xband_bank_b b_bp_c2l b_bp range_sel vdd 0 range_bank
cload_b b_bp 0 0.5p
cpad_b out_b 0 0.1p
csample_b b_p2_out 0 0.5p

* copy c: int_bp built from its schematic cells, with the steps of copy a. The drawn core is
* extracted flat and has no named devices, so this copy gives the cascode currents of ota_bp.
xclock_c clk c_p1 c_p1b c_p1d c_p1db c_p2 c_p2b c_p2d c_p2db c_p2_out vdd 0 clockgen
xbias_c iref_c c_vbp c_vbpc c_vbnc c_vbn vdd 0 bias
xband_core_c c_sum c_inm out_c c_bp_c2l c_c4a vcm c_p1 c_p1b c_p2 c_p2b clear vdd 0 integrator
xband_c vcm c_inm out_c c_vbp c_vbpc c_vbnc c_vbn vdd 0 ota_bp
xband_branches_c c_sum in_c fb_c out_c vcm c_p1d c_p1db c_p2d c_p2db vdd 0 bp_branches
xband_load_c out_c 0 noise_load
xband_wires_c c_sum c_inm out_c c_bp_c2l 0 wire_estimate
xband_bank_c c_bp_c2l out_c range_sel vdd 0 range_bank
xlow_c out_c c_lp c_lp_c2l vcm c_p1 c_p1b c_p1d c_p1db c_p2 c_p2b c_p2d c_p2db clear c_vbp c_vbpc c_vbnc c_vbn vdd 0 int_lp
xlow_bank_c c_lp_c2l c_lp range_sel vdd 0 range_bank
cload_c out_c 0 0.5p
cpad_c c_lp 0 0.1p
csample_c c_p2_out 0 0.5p

* supply, references and virtual ground with its decoupling
vsupply vdd 0 {vdd}
iref_source_a vdd iref_a 100n
iref_source_b vdd iref_b 100n
iref_source_c vdd iref_c 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10k
xvcm_1 vcm 0 cap_cmim w=30u l=30u
xvcm_2 vcm 0 cap_cmim w=30u l=30u
xvcm_3 vcm 0 cap_cmim w=30u l=30u
xvcm_4 vcm 0 cap_cmim w=30u l=30u
vclear clear_source 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
rclear clear_source clear 1k
vrange range_source 0 {range_sel*vdd}
rrange range_source range_sel 1k

* clock with p2 stretched at 162.5 us and 412.5 us, p1 at 275 us and 525 us
.include clock_settling.spice
rclk clk_source clk 1k

* steps of 150 mV, aligned so that the charges of both branches add
vin_a in_a_source 0 pwl(0 {vcm} 152u {vcm} 152.01u {vcm+0.15} 200u {vcm+0.15} 200.01u {vcm}
+ 402u {vcm} 402.01u {vcm-0.15} 450u {vcm-0.15} 450.01u {vcm})
rin_a in_a_source in_a 10k
vfb_a fb_a_source 0 pwl(0 {vcm} 155u {vcm} 155.01u {vcm-0.15} 230u {vcm-0.15} 230.01u {vcm}
+ 405u {vcm} 405.01u {vcm+0.15} 480u {vcm+0.15} 480.01u {vcm})
rfb_a fb_a_source fb_a 10k
vin_c in_c_source 0 pwl(0 {vcm} 152u {vcm} 152.01u {vcm+0.15} 200u {vcm+0.15} 200.01u {vcm}
+ 402u {vcm} 402.01u {vcm-0.15} 450u {vcm-0.15} 450.01u {vcm})
rin_c in_c_source in_c 10k
vfb_c fb_c_source 0 pwl(0 {vcm} 155u {vcm} 155.01u {vcm-0.15} 230u {vcm-0.15} 230.01u {vcm}
+ 405u {vcm} 405.01u {vcm+0.15} 480u {vcm+0.15} 480.01u {vcm})
rfb_c fb_c_source fb_c 10k
vin_b in_b_source 0 pwl(0 {vcm} 265u {vcm} 265.01u {vcm+0.15} 300u {vcm+0.15} 300.01u {vcm}
+ 515u {vcm} 515.01u {vcm-0.15} 550u {vcm-0.15} 550.01u {vcm})
rin_b in_b_source in_b 10k

.control
* start from empty capacitors: the operating point of the floating plates is undefined, and the
* transient fallback left states that stalled ngspice at later clock edges
save v(out_a) v(a_p2) v(out_b) v(b_p1) v(out_c) v(c_p2)
* drain currents of the four cascodes of each ota, for the least current during the steps
save @n.xband_c.xcas_p.nsg13_lv_pmos[ids] @n.xband_c.xcas_m.nsg13_lv_pmos[ids] @n.xband_c.xncas_p.nsg13_lv_nmos[ids] @n.xband_c.xncas_m.nsg13_lv_nmos[ids]
save @n.xlow_b.xamp.xcas_p.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xcas_m.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xncas_p.nsg13_lv_nmos[ids] @n.xlow_b.xamp.xncas_m.nsg13_lv_nmos[ids]
tran 20n 600u 140u 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(out_a) v(a_p2) v(out_b) v(b_p1) v(out_c) v(c_p2)
wrdata cascodes.txt @n.xband_c.xcas_p.nsg13_lv_pmos[ids] @n.xband_c.xcas_m.nsg13_lv_pmos[ids] @n.xband_c.xncas_p.nsg13_lv_nmos[ids] @n.xband_c.xncas_m.nsg13_lv_nmos[ids] @n.xlow_b.xamp.xcas_p.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xcas_m.nsg13_lv_pmos[ids] @n.xlow_b.xamp.xncas_p.nsg13_lv_nmos[ids] @n.xlow_b.xamp.xncas_m.nsg13_lv_nmos[ids]
.endc
.end
