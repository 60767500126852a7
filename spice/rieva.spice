.include c2_array.spice
.include integrator.spice
.include wire_estimate.spice
.include noise_load.spice
.include bp_branches.spice
.include lp_branch.spice
.include range_bank.spice
.include int_bp.spice
.include int_lp.spice

.subckt rieva vdd vss vcm iref clk vin range_sel clear out_bp out_lp p2_out
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db p2_out vdd vss clockgen
xbias iref vbp vbpc vbnc vbn vdd vss bias

xband vin out_lp out_bp bp_c2l vcm p1 p1b p1d p1db p2 p2b p2d p2db clear vbp vbpc vbnc vbn vdd vss int_bp
xband_bank bp_c2l out_bp range_sel vdd vss range_bank
xlow out_bp out_lp lp_c2l vcm p1 p1b p1d p1db p2 p2b p2d p2db clear vbp vbpc vbnc vbn vdd vss int_lp
xlow_bank lp_c2l out_lp range_sel vdd vss range_bank

* phase line wire estimates, 60 fF each
xwire_p1 p1 vss cparasitic c=60f
xwire_p1b p1b vss cparasitic c=60f
xwire_p1d p1d vss cparasitic c=60f
xwire_p1db p1db vss cparasitic c=60f
xwire_p2 p2 vss cparasitic c=60f
xwire_p2b p2b vss cparasitic c=60f
xwire_p2d p2d vss cparasitic c=60f
xwire_p2db p2db vss cparasitic c=60f

* vcm decoupling, 5.4 pF against the kickback of the branch plates through 10 kohm
xvcm_1 vcm vss cap_cmim w=30u l=30u
xvcm_2 vcm vss cap_cmim w=30u l=30u
xvcm_3 vcm vss cap_cmim w=30u l=30u
xvcm_4 vcm vss cap_cmim w=30u l=30u

* bias line decoupling against clock coupling
xvbn_filter vbn vss cap_cmim w=10u l=10u
xvbp_filter vdd vbp cap_cmim w=10u l=10u
.ends rieva
