RIEVA settling of the drawn int_bp in a stretched integration phase
.include ../spice/rieva.spice
.include ../spice/clockgen.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/tgate.spice

* int_bp under test, with int_lp, both range banks and the pin as its loads
xclock_a clk a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db a_p2_out vdd 0 clockgen
xbias_a iref_a a_vbp a_vbpc a_vbnc a_vbn vdd 0 bias
xband_a in_a fb_a out_a a_bp_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_bp
xband_bank_a a_bp_c2l out_a range_sel vdd 0 range_bank
xlow_a out_a a_lp a_lp_c2l vcm a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2d a_p2db clear a_vbp a_vbpc a_vbnc a_vbn vdd 0 int_lp
xlow_bank_a a_lp_c2l a_lp range_sel vdd 0 range_bank
cload_a out_a 0 0.5p
cpad_a a_lp 0 0.1p
csample_a a_p2_out 0 0.5p

* supply, reference and virtual ground with its decoupling
vsupply vdd 0 {vdd}
iref_source_a vdd iref_a 100n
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

* clock with p2 stretched at 162.5 us and 412.5 us
.include clock_settling.spice
rclk clk_source clk 1k

* steps of 150 mV, aligned so that the charges of both branches add
vin_a in_a_source 0 pwl(0 {vcm} 152u {vcm} 152.01u {vcm+0.15} 200u {vcm+0.15} 200.01u {vcm}
+ 402u {vcm} 402.01u {vcm-0.15} 450u {vcm-0.15} 450.01u {vcm})
rin_a in_a_source in_a 10k
vfb_a fb_a_source 0 pwl(0 {vcm} 155u {vcm} 155.01u {vcm-0.15} 230u {vcm-0.15} 230.01u {vcm}
+ 405u {vcm} 405.01u {vcm+0.15} 480u {vcm+0.15} 480.01u {vcm})
rfb_a fb_a_source fb_a 10k

.control
* start from empty capacitors, as the whole-filter settling bench does; the run ends once the
* second stretched p2 has closed, and the drawn core has no named devices to probe for currents
save v(out_a) v(a_p2)
tran 20n 480u 140u 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(out_a) v(a_p2)
.endc
.end
