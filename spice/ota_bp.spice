.subckt ota_bp inp inm out vbp vbpc vbnc vbn vdd vss

* the ota of int_lp at one and a half times its current: every device but the input pair
* is half as wide again, so the bias lines set the same current densities

* tail
xtail tail vbn vss vss sg13_lv_nmos w=3.6u l=8u ng=6 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* input pair
* the same pair as int_lp's, so the gate capacitance on inm stays near 30 fF
xin_p fold_p inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_m fold_m inm tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folding sources
xsrc_p fold_p vbp vdd vdd sg13_lv_pmos w=3u l=2.5u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsrc_m fold_m vbp vdd vdd sg13_lv_pmos w=3u l=2.5u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pmos cascodes
xcas_p mirror vbpc fold_p vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcas_m out vbpc fold_m vdd sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* nmos cascodes
xncas_p mirror vbnc sink_p vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xncas_m out vbnc sink_m vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* mirror
xsink_p sink_p mirror vss vss sg13_lv_nmos w=0.75u l=16u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xsink_m sink_m mirror vss vss sg13_lv_nmos w=0.75u l=16u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends ota_bp
