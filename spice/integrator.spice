.subckt integrator sum inm out c2l c4a vcm hold holdb int intb clear vdd vss

* offset phase
xsum_reset sum vcm hold holdb vdd vss tgate
xc3_1 inm sum cap_cmim w=15.275u l=15.275u
xc3_2 inm sum cap_cmim w=15.275u l=15.275u
xc4_hold c4a inm hold holdb vdd vss tgate
xc4_1 c4a out cap_cmim w=15.275u l=15.275u
xc4_2 c4a out cap_cmim w=15.275u l=15.275u

* integration phase
xc4_sample c4a vcm int intb vdd vss tgate
xc2_connect c2l sum int intb vdd vss tgate
xc2 c2l out c2_array

* clear
xclear c2l out clear clearb vdd vss tgate
xclear_n clearb clear vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclear_p clearb clear vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends integrator
