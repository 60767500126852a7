.subckt int_lp in out c2l vcm p1 p1b p1d p1db p2 p2b p2d p2db clear vbp vbpc vbnc vbn vdd vss
* holds in p2, integrates in p1
xcore sum out c2l vcm p2 p2b p1 p1b clear vbp vbpc vbnc vbn vdd vss integrator

* out_bp taken at the end of p2, non-inverting
xcouple_sample couple_plate in p2d p2db vdd vss tgate
xcouple_dump couple_plate vcm p1d p1db vdd vss tgate
xcc2_1 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_2 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_3 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_4 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_5 sum couple_plate cap_cmim w=15.275u l=15.275u
.ends int_lp
