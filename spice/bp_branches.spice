.subckt bp_branches sum in fb out vcm p1d p1db p2d p2db vdd vss

* input, non-inverting
xin_sample in_plate in p1d p1db vdd vss tgate
xin_dump in_plate vcm p2d p2db vdd vss tgate
xcin sum in_plate cap_cmim w=15.275u l=15.275u

* damping, inverting and delay-free
xdamp_reset damp_plate vcm p1d p1db vdd vss tgate
xdamp_sample damp_plate out p2d p2db vdd vss tgate
xcd sum damp_plate cap_cmim w=15.275u l=15.275u

* loop from out_lp, inverting
xloop_reset loop_plate vcm p1d p1db vdd vss tgate
xloop_sample loop_plate fb p2d p2db vdd vss tgate
xcc1_1 sum loop_plate cap_cmim w=15.275u l=15.275u
xcc1_2 sum loop_plate cap_cmim w=15.275u l=15.275u
xcc1_3 sum loop_plate cap_cmim w=15.275u l=15.275u
xcc1_4 sum loop_plate cap_cmim w=15.275u l=15.275u
xcc1_5 sum loop_plate cap_cmim w=15.275u l=15.275u
.ends bp_branches
