.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db p2_out vdd vss

* clock input
* the pin edge is 10 ns long, so the first pmos is long to limit the current through both devices
* logic nmos stay at 0.13 um and pmos at 0.25 um or longer, where the off current is lowest at 70 C
xin1n clkn clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin1p clkn clk vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xin2n clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xin2p clkp clkn vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nor latch, phase 1, minimum logic sizes
xnor1na a1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor1nb a1 p2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor1pa s1 clkn vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnor1pb a1 p2d s1 vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi1n i1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p i1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nor latch, phase 2, minimum logic sizes
xnor2na a2 clkp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor2nb a2 p1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor2pa s2 clkp vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnor2pb a2 p1d s2 vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n i2 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p i2 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* non-overlap delay, phase 1
* only the turn-on edge is slowed, by a long narrow pmos into 30 fF of mim, since a long nmos would leak through its gate oxide
xgap1n g1 i1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap1p g1 i1 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgap1c g1 vss cap_cmim w=4.5u l=4.5u
xrst1n e1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst1p e1 g1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* early phase 1, drivers for four switches and 60 fF of wire
xp1n p1 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1p p1 e1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1bn p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1bp p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bottom-plate delay, phase 1
* only the turn-off edge is delayed, through the same slow pull-up
xlead1n w1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlead1p w1 p1 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlead1c w1 vss cap_cmim w=4.5u l=4.5u
xrstd1n f1 w1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstd1p f1 w1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delayed phase 1
* p1d is driven last and is the latch feedback, so p1db has already turned off when the other side is released
xp1dbn p1db f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1dbp p1db f1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1dn p1d p1db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1dp p1d p1db vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* non-overlap delay, phase 2
xgap2n g2 i2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap2p g2 i2 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgap2c g2 vss cap_cmim w=4.5u l=4.5u
xrst2n e2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst2p e2 g2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* early phase 2
xp2n p2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2p p2 e2 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2bn p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2bp p2b p2 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bottom-plate delay, phase 2
xlead2n w2 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlead2p w2 p2 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlead2c w2 vss cap_cmim w=4.5u l=4.5u
xrstd2n f2 w2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstd2p f2 w2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delayed phase 2
xp2dbn p2db f2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2dbp p2db f2 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2dn p2d p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2dp p2d p2db vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sample clock for the next stage
* twice the phase driver for 0.5 pF, fed from e2 with p2 so that both fall together
xoutn p2_out e2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutp p2_out e2 vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
xwire_clkn clkn vss cparasitic c=2f
xwire_clkp clkp vss cparasitic c=2f
xwire_a1 a1 vss cparasitic c=2f
xwire_a2 a2 vss cparasitic c=2f
xwire_i1 i1 vss cparasitic c=2f
xwire_i2 i2 vss cparasitic c=2f
xwire_g1 g1 vss cparasitic c=2f
xwire_g2 g2 vss cparasitic c=2f
xwire_e1 e1 vss cparasitic c=2f
xwire_e2 e2 vss cparasitic c=2f
xwire_w1 w1 vss cparasitic c=2f
xwire_w2 w2 vss cparasitic c=2f
xwire_f1 f1 vss cparasitic c=2f
xwire_f2 f2 vss cparasitic c=2f

* operating point guess
* without it the operating point fails at the slow corner and ngspice falls back to a transient start
.nodeset v(a1)=0 v(a2)=1
.ends clockgen
