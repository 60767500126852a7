transmission gate on-resistance and charge injection

* on-resistance, 1 mV held across the closed switch
xon a b von vonb vdd 0 tgate
vdd vdd 0 {vdd}
von von 0 {vdd}
vonb vonb 0 0
va a 0 0.65
vdrop a b 1m

* injection into one 350 fF unit as the switch opens with 5 ns gate edges
xinj vcm hold gate gateb vdd 0 tgate
vsig vcm 0 {vcm}
vgate gate 0 pwl(0 {vdd} 200n {vdd} 205n 0)
vgateb gateb 0 pwl(0 0 200n 0 205n {vdd})
xunit hold 0 cap_cmim w=15.275u l=15.275u

.control
dc va 0.45 0.85 0.01
let ron = 1m / abs(i(vdrop)) / 1k
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
echo "ron_max_kohm = $&ron_max"
echo "ron_min_kohm = $&ron_min"

tran 0.1n 400n
let vbefore = 0
let vafter = 1
meas tran vbefore find v(hold) at=190n > /dev/null
meas tran vafter find v(hold) at=390n > /dev/null
let qinj = (vafter - vbefore) * 350
echo "qinj_fc = $&qinj"
.endc
.end
