.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db p2_out vdd vss

* clock input
* long channels because the pin edge is 10 ns and a short-channel input stage would conduct through it
xin1n clkn clk vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin1p clkn clk vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xin2n clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xin2p clkp clkn vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nor latch, phase 1 side
xnor1na a1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor1nb a1 fb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor1pa s1 clkn vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnor1pb a1 fb2 s1 vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nor latch, phase 2 side
xnor2na a2 clkp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor2nb a2 fb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnor2pa s2 clkp vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnor2pb a2 fb1 s2 vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* non-overlap delay, phase 1
xg1wn g1w a1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg1wp g1w a1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg1c g1w vss cap_cmim w=4.5u l=4.5u
xg1rn e1 g1w vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg1rp e1 g1w vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* non-overlap delay, phase 2
xg2wn g2w a2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg2wp g2w a2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2c g2w vss cap_cmim w=4.5u l=4.5u
xg2rn e2 g2w vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg2rp e2 g2w vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bottom-plate delay, phase 1
xd1wn d1w e1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1wp d1w e1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1c d1w vss cap_cmim w=4.5u l=4.5u
xd1rn f1 d1w vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1rp f1 d1w vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bottom-plate delay, phase 2
xd2wn d2w e2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2wp d2w e2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2c d2w vss cap_cmim w=4.5u l=4.5u
xd2rn f2 d2w vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2rp f2 d2w vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* predrivers
xpre1n h1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre1p h1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpre2n h2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre2p h2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpre1dn h1d f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre1dp h1d f1 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpre2dn h2d f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre2dp h2d f2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phase line drivers
xp1n p1 h1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1p p1 h1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1bn p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1bp p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1dn p1d h1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1dp p1d h1d vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1dbn p1db p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1dbp p1db p1d vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2n p2 h2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2p p2 h2 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2bn p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2bp p2b p2 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2dn p2d h2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2dp p2d h2d vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2dbn p2db p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2dbp p2db p2d vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output sample clock
xoutn p2_out h2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutp p2_out h2 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch feedback, taken after the delayed complement
xfb1n fb1 p1db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfb1p fb1 p1db vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfb2n fb2 p2db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfb2p fb2 p2db vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clockgen
