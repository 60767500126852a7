.subckt range_bank c2l out range_sel vdd vss
xselect bank c2l range_sel range_selb vdd vss tgate
* an unused bank is shorted so that it stays empty
xpark bank out range_selb range_sel vdd vss tgate
xarray_1 bank out c2_array
xarray_2 bank out c2_array
xarray_3 bank out c2_array
xinv_n range_selb range_sel vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv_p range_selb range_sel vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwire_bank bank vss cparasitic c=60f
.ends range_bank
