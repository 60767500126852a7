* the ideal integrators with Cd left out of int_bp
.subckt integrator sum inm out c2l c4a vcm hold holdb int intb clear vdd vss
c3 inm sum 700f
c4 c4a out 700f
c2 c2l out 11.06p
.ends integrator

.subckt bp_branches sum in fb out vcm p1d p1db p2d p2db vdd vss
cin sum in_plate 350f
cc1 sum loop_plate 1.75p
.ends bp_branches

.subckt lp_branch sum in vcm p1d p1db p2d p2db vdd vss
cc2 sum couple_plate 1.75p
.ends lp_branch

.subckt range_bank c2l out range_sel vdd vss
c2 bank out 33.18p
.ends range_bank

.subckt noise_load out vss
cload out vss 3p
.ends noise_load

.subckt wire_estimate sum inm out c2l vss
.ends wire_estimate
