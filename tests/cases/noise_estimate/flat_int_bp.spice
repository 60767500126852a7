* a flat int_bp as the extractor writes one, with wiring capacitance between named nets
.subckt int_bp in fb out c2l vcm p1 p1b p1d p1db p2 p2b p2d p2db clear vbp vbpc vbnc vbn vdd vss
X1 inm sum cap_cmim l=15.275u w=15.275u
X2 inm sum cap_cmim l=15.275u w=15.275u
X3 c4a out cap_cmim l=15.275u w=15.275u
X4 c4a out cap_cmim l=15.275u w=15.275u
X5 c2l out cap_cmim l=15.275u w=15.275u
X6 sum xbranches_in_plate cap_cmim l=15.275u w=15.275u
X7 sum xbranches_damp_plate cap_cmim l=15.275u w=15.275u
X8 sum xbranches_loop_plate cap_cmim l=15.275u w=15.275u
X9 vss vss cap_cmim l=15.275u w=15.275u
X10 out vss cap_cmim l=31.6u w=31.6u
Cw0 sum inm 2.5e-15
Cw1 sum vss 1.2e-14
Cw2 c2l c4a 7e-15
Cw3 inm p1 1e-16
XM1 xbranches_in_plate p1d in vss sg13_lv_nmos w=0.5u l=0.3u
.ends int_bp
