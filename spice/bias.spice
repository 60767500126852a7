.subckt bias iref vbp vbpc vbnc vbn vdd vss

* reference
* the diode matches the tail density at a fifth of its width
xref vbn vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xref_cas iref iref vbn vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source line
* a quarter of one folding source with its cascode, cascoded sink so that it copies iref closely
xsrc_sink src_low vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrc_sink_cas vbp iref src_low vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc_cas vbp vbpc src_mid vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc src_mid vbp vdd vdd sg13_lv_pmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos cascode line
* long diode sets 0.15 to 0.19 v across the folding sources over the corners
xpcas_sink vbpc vbn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcas vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=21u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos cascode line
* the lower diode runs near the mirror density and gives the mirror its drain voltage
xncas_src ncas_mid vbp vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncas_src_cas vbnc vbpc ncas_mid vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncas vbnc vbnc ncas_low vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncas_low ncas_low ncas_low vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
