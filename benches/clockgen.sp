non-overlapping clock generator timing and supply current

* clock, one period each at 50, 45 and 55 percent duty, 10 ns edges through 1 kohm
vclk clksrc 0 pwl(0 0 5u 0 5.01u {vdd} 17.5u {vdd} 17.51u 0 30u 0 30.01u {vdd}
+ 41.25u {vdd} 41.26u 0 55u 0 55.01u {vdd} 68.75u {vdd} 68.76u 0 80u 0 80.01u {vdd})
rclk clksrc clk 1k

* the generator has its own supply so that its mean current is read alone
vddclock vddclock 0 {vdd}
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xdut clk p1 p1b p1d p1db p2 p2b p2d p2db p2_out vddclock 0 clockgen

* switch gates
xload_p1_1 vcm vcm p1 p1b vdd 0 tgate
xload_p1_2 vcm vcm p1 p1b vdd 0 tgate
xload_p1_3 vcm vcm p1 p1b vdd 0 tgate
xload_p1_4 vcm vcm p1 p1b vdd 0 tgate
xload_p1d_1 vcm vcm p1d p1db vdd 0 tgate
xload_p1d_2 vcm vcm p1d p1db vdd 0 tgate
xload_p1d_3 vcm vcm p1d p1db vdd 0 tgate
xload_p1d_4 vcm vcm p1d p1db vdd 0 tgate
xload_p2_1 vcm vcm p2 p2b vdd 0 tgate
xload_p2_2 vcm vcm p2 p2b vdd 0 tgate
xload_p2_3 vcm vcm p2 p2b vdd 0 tgate
xload_p2_4 vcm vcm p2 p2b vdd 0 tgate
xload_p2d_1 vcm vcm p2d p2db vdd 0 tgate
xload_p2d_2 vcm vcm p2d p2db vdd 0 tgate
xload_p2d_3 vcm vcm p2d p2db vdd 0 tgate
xload_p2d_4 vcm vcm p2d p2db vdd 0 tgate

* wiring
xwire_p1 p1 0 cparasitic c=60f
xwire_p1b p1b 0 cparasitic c=60f
xwire_p1d p1d 0 cparasitic c=60f
xwire_p1db p1db 0 cparasitic c=60f
xwire_p2 p2 0 cparasitic c=60f
xwire_p2b p2b 0 cparasitic c=60f
xwire_p2d p2d 0 cparasitic c=60f
xwire_p2db p2db 0 cparasitic c=60f

* sampling stage input
cout p2_out 0 0.5p

.control
save vdd p1 p1b p1d p1db p2 p2b p2d p2db p2_out vddclock#branch
tran 5n 82u

* a switch counts as open below 10 percent of the supply on its nmos gate and above 90 percent on its pmos gate
let lo = 0.1 * vecmax(v(vdd))
let mid = 0.5 * vecmax(v(vdd))
let hi = 0.9 * vecmax(v(vdd))
let gaps = vector(7)
let leads = vector(14)
let skews = vector(4)
let off = vector(4)
let on = vector(4)

* measures are silenced and preset so that a missing edge drives its figure negative
let k = 1
repeat 4
  let off0 = 1
  let off1 = 1
  let off2 = 1
  let off3 = 1
  let on0 = 0
  let on1 = 0
  let on2 = 0
  let on3 = 0
  meas tran off0 when v(p2)=$&lo fall=$&k > /dev/null
  meas tran off1 when v(p2d)=$&lo fall=$&k > /dev/null
  meas tran off2 when v(p2b)=$&hi rise=$&k > /dev/null
  meas tran off3 when v(p2db)=$&hi rise=$&k > /dev/null
  meas tran on0 when v(p1)=$&lo rise=$&k > /dev/null
  meas tran on1 when v(p1d)=$&lo rise=$&k > /dev/null
  meas tran on2 when v(p1b)=$&hi fall=$&k > /dev/null
  meas tran on3 when v(p1db)=$&hi fall=$&k > /dev/null
  let off[0] = off0
  let off[1] = off1
  let off[2] = off2
  let off[3] = off3
  let on[0] = on0
  let on[1] = on1
  let on[2] = on2
  let on[3] = on3
  let gaps[k - 1] = vecmin(on) - vecmax(off)

  let early = 1
  let late = 0
  let earlyb = 1
  let lateb = 0
  let sample = 0
  meas tran early when v(p2)=$&mid fall=$&k > /dev/null
  meas tran late when v(p2d)=$&mid fall=$&k > /dev/null
  meas tran earlyb when v(p2b)=$&mid rise=$&k > /dev/null
  meas tran lateb when v(p2db)=$&mid rise=$&k > /dev/null
  meas tran sample when v(p2_out)=$&mid fall=$&k > /dev/null
  let leads[k - 1] = late - early
  let leads[k + 6] = lateb - earlyb
  let skews[k - 1] = sample - early
  let k = k + 1
end

let k = 1
repeat 3
  let off0 = 1
  let off1 = 1
  let off2 = 1
  let off3 = 1
  let on0 = 0
  let on1 = 0
  let on2 = 0
  let on3 = 0
  meas tran off0 when v(p1)=$&lo fall=$&k > /dev/null
  meas tran off1 when v(p1d)=$&lo fall=$&k > /dev/null
  meas tran off2 when v(p1b)=$&hi rise=$&k > /dev/null
  meas tran off3 when v(p1db)=$&hi rise=$&k > /dev/null
  meas tran on0 when v(p2)=$&lo rise=$&k > /dev/null
  meas tran on1 when v(p2d)=$&lo rise=$&k > /dev/null
  meas tran on2 when v(p2b)=$&hi fall=$&k > /dev/null
  meas tran on3 when v(p2db)=$&hi fall=$&k > /dev/null
  let off[0] = off0
  let off[1] = off1
  let off[2] = off2
  let off[3] = off3
  let on[0] = on0
  let on[1] = on1
  let on[2] = on2
  let on[3] = on3
  let gaps[k + 3] = vecmin(on) - vecmax(off)

  let early = 1
  let late = 0
  let earlyb = 1
  let lateb = 0
  meas tran early when v(p1)=$&mid fall=$&k > /dev/null
  meas tran late when v(p1d)=$&mid fall=$&k > /dev/null
  meas tran earlyb when v(p1b)=$&mid rise=$&k > /dev/null
  meas tran lateb when v(p1db)=$&mid rise=$&k > /dev/null
  let leads[k + 3] = late - early
  let leads[k + 10] = lateb - earlyb
  let k = k + 1
end

* three whole periods from the first rising edge
let iavg = 0
meas tran iavg avg vddclock#branch from=5u to=80u > /dev/null

let gap_ns = vecmin(gaps) * 1e9
let lead_ns = vecmin(leads) * 1e9
let p2_out_skew_ns = vecmin(skews) * 1e9
let idd_na = -iavg * 1e9
echo "gap_ns = $&gap_ns"
echo "lead_ns = $&lead_ns"
echo "p2_out_skew_ns = $&p2_out_skew_ns"
echo "idd_na = $&idd_na"
.endc
.end
