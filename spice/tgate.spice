.subckt tgate a b on onb vdd vss
* nmos at 0.3 um because the minimum length has a higher threshold and leaves a gap near 0.6 V at the slow corner
xn a on b vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pmos at minimum length and twice the width, for the upper half of the range
xp a onb b vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tgate
