* a flat int_bp as the extractor writes one
.subckt int_bp in fb out c2l vcm p1 p1b p1d p1db p2 p2b p2d p2db clear vbp vbpc vbnc vbn vdd vss
X1 sum xbranches_in_plate cap_cmim l=15.275u w=15.275u
X2 sum xbranches_damp_plate cap_cmim l=15.275u w=15.275u
X3 sum xbranches_loop_plate cap_cmim l=15.275u w=15.275u
X4 sum xbranches_loop_plate cap_cmim l=15.275u w=15.275u
X5 sum xbranches_loop_plate cap_cmim l=15.275u w=15.275u
X6 sum xbranches_loop_plate cap_cmim l=15.275u w=15.275u
X7 sum xbranches_loop_plate cap_cmim l=15.275u w=15.275u
X8 c2l out cap_cmim l=15.275u w=15.275u
X9 c2l out cap_cmim l=15.275u w=15.275u
X10 c2l out cap_cmim l=15.275u w=15.275u
X11 c2l out cap_cmim l=15.275u w=15.275u
X12 c2l out cap_cmim l=15.275u w=15.275u
X13 c2l out cap_cmim l=15.275u w=15.275u
X14 c2l out cap_cmim l=15.275u w=15.275u
X15 c2l out cap_cmim l=15.275u w=15.275u
X16 c2l out cap_cmim l=15.275u w=15.275u
X17 c2l out cap_cmim l=15.275u w=15.275u
X18 c2l out cap_cmim l=15.275u w=15.275u
X19 c2l out cap_cmim l=15.275u w=15.275u
X20 c2l out cap_cmim l=15.275u w=15.275u
X21 c2l out cap_cmim l=15.275u w=15.275u
X22 c2l out cap_cmim l=15.275u w=15.275u
X23 c2l out cap_cmim l=15.275u w=15.275u
X24 c2l out cap_cmim l=15.275u w=15.275u
X25 c2l out cap_cmim l=15.275u w=15.275u
X26 c2l out cap_cmim l=15.275u w=15.275u
X27 c2l out cap_cmim l=15.275u w=15.275u
X28 c2l out cap_cmim l=15.275u w=15.275u
X29 c2l out cap_cmim l=15.275u w=15.275u
X30 c2l out cap_cmim l=15.275u w=15.275u
X31 c2l out cap_cmim l=15.275u w=15.275u
X32 c2l out cap_cmim l=15.275u w=15.275u
X33 c2l out cap_cmim l=15.275u w=15.275u
X34 c2l out cap_cmim l=15.275u w=15.275u
X35 c2l out cap_cmim l=15.275u w=15.275u
X36 c2l out cap_cmim l=15.275u w=15.275u
X37 c2l out cap_cmim l=15.275u w=15.275u
X38 c2l out cap_cmim l=15.275u w=15.275u
X39 c2l out cap_cmim l=11.832u w=11.832u
X40 inm sum cap_cmim l=15.275u w=15.275u
X41 c4a out cap_cmim l=15.275u w=15.275u
X42 inm sum cap_cmim l=15.275u w=15.275u
X43 c4a out cap_cmim l=15.275u w=15.275u
Cw0 sum vss 1.2e-14
Cw1 out vss 2e-14
Cw2 c2l vss 5e-15
XM1 xbranches_in_plate p1d in vss sg13_lv_nmos w=0.5u l=0.3u
.ends int_bp
