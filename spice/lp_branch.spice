.subckt lp_branch sum in vcm p1d p1db p2d p2db vdd vss

* out_bp taken at the end of p2, non-inverting
xcouple_sample couple_plate in p2d p2db vdd vss tgate
xcouple_dump couple_plate vcm p1d p1db vdd vss tgate
xcc2_1 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_2 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_3 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_4 sum couple_plate cap_cmim w=15.275u l=15.275u
xcc2_5 sum couple_plate cap_cmim w=15.275u l=15.275u
.ends lp_branch
