RIEVA settling of the drawn int_bp in a stretched integration phase
.include ../spice/rieva.spice
.include ../spice/clockgen.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/ota_bp.spice
.include ../spice/tgate.spice

* copy a: int_bp under test stepped up, with int_lp, both range banks and the pin as its loads,
* and Cc1 driven by a held int_lp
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

* supply, reference and virtual ground with its decoupling
vsupply vdd 0 {vdd}
iref_source_a vdd iref_a 100n
iref_source_d vdd iref_d 100n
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
bpreset_d preset_d 0 v=v(d_fb)-0.15
vpreset_d preset_d preset_sense_d 0
spreset_d d_fb_c2l preset_sense_d preset_on 0 preset_switch
fpreset_d d_fb 0 vpreset_d 1
vhold hold_source 0 {vcm}
rhold_a hold_source hold_a 10k
rhold_d hold_source hold_d 10k

* steps of 150 mV, aligned so that the charges of the input and Cc1 branches add
vin_up in_up_source 0 pwl(0 {vcm} 112.52u {vcm} 112.53u {vcm+0.15})
rin_a in_up_source in_a 10k
vin_down in_down_source 0 pwl(0 {vcm} 112.52u {vcm} 112.53u {vcm-0.15})
rin_d in_down_source in_d 10k

.control
* start from empty capacitors, as the whole-filter settling bench does;
* the run ends once the stretched p2 has closed, and the drawn core has no named devices to probe
save v(out_a) v(a_p2) v(out_d) v(d_p2) v(a_fb) v(d_fb)
tran 20n 188.5u 110u 2u uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(out_a) v(a_p2) v(out_d) v(d_p2) v(a_fb) v(d_fb)
.endc
.end
