ota open-loop dc gain against output level

* bias and amplifier
iref_source vdd iref dc 100n
xbias iref vbp vbpc vbnc vbn vdd vss bias
xamp inp inm out vbp vbpc vbnc vbn vdd_ota vss ota

* supplies
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vss vss 0 0
vinp inp 0 {vcm}

* output servo
* The inductor closes the loop at dc only, so the ac run sees the open loop. The level source
* sets where the output sits.
vlevel level 0 {vcm}
eservo servo 0 out level 1
vservo_ref servo_ref servo {vcm}
lservo servo_ref inm 1e12
cdrive inm drive 1
vdrive drive 0 dc 0 ac 1

.control
op
let idd = -i(vdd_ota) * 1e6
set idd_ua = "$&idd"
ac lin 1 1 1
let gain = db(v(out) / v(inm))
set gain_db = "$&gain"
set gain_swing_db = "$&gain"

* output levels from 0.50 to 0.80 v
foreach level 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alter vlevel dc = $level
  op
  let out_level = v(out)
  set out_now = "$&out_level"
  ac lin 1 1 1
  let gain = db(v(out) / v(inm))
  echo "out $out_now gain $&gain"
  if gain < $gain_swing_db
    set gain_swing_db = "$&gain"
  end
end

echo "gain_db = $gain_db"
echo "gain_swing_db = $gain_swing_db"
echo "idd_ua = $idd_ua"
.endc
.end
