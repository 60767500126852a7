ota loop gain in both phases of both integrators

* The loop is broken at each ota inverting input by a tian probe (a zero-volt source in series and a
* current source at the gate side), so the capacitor network keeps its loading. The 1 gohm resistors
* give the floating plates a dc path and act only below a few khz. With 1 tohm the operating point
* needs the transient fallback.

.param range_value = {range_sel}
.param unit_side = 15.275u
.param c2_side = {unit_side * sqrt(31.6 * (1 + 3 * range_value))}

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
iref_bp_int vdd iref_bp_int dc 100n
iref_bp_hold vdd iref_bp_hold dc 100n
iref_lp_int vdd iref_lp_int dc 100n
iref_lp_hold vdd iref_lp_hold dc 100n
xbias_bp_int iref_bp_int vbp1 vbpc1 vbnc1 vbn1 vdd vss bias
xbias_bp_hold iref_bp_hold vbp2 vbpc2 vbnc2 vbn2 vdd vss bias
xbias_lp_int iref_lp_int vbp3 vbpc3 vbnc3 vbn3 vdd vss bias
xbias_lp_hold iref_lp_hold vbp4 vbpc4 vbnc4 vbn4 vdd vss bias

* int_bp integrating (p2)
xamp_bp_int vcm inm_bp_int out_bp_int vbp1 vbpc1 vbnc1 vbn1 vdd vss ota
vprobe_bp_int inm_bp_int fb_bp_int dc 0 ac 0
iprobe_bp_int 0 inm_bp_int dc 0 ac 0
xc2_bp_int c2l_bp_int out_bp_int cap_cmim w={c2_side} l={c2_side}
xs_c2_bp_int c2l_bp_int sum_bp_int vdd vss vdd vss tgate
xcd_bp_int sum_bp_int cdl_bp_int cap_cmim w={unit_side} l={unit_side}
xs_cd_bp_int cdl_bp_int out_bp_int vdd vss vdd vss tgate
xcin_bp_int sum_bp_int cinl_bp_int cap_cmim w={unit_side} l={unit_side}
xs_cin_bp_int cinl_bp_int vcm vdd vss vdd vss tgate
xcc1_bp_int sum_bp_int cc1l_bp_int cap_cmim w={unit_side*sqrt(5)} l={unit_side*sqrt(5)}
xs_cc1_bp_int cc1l_bp_int vcm vdd vss vdd vss tgate
xc3_bp_int fb_bp_int sum_bp_int cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xc4_bp_int c4a_bp_int out_bp_int cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xs_c4_bp_int c4a_bp_int vcm vdd vss vdd vss tgate
xcc2_bp_int lpsum_bp_int cc2l_bp_int cap_cmim w={unit_side*sqrt(5)} l={unit_side*sqrt(5)}
xs_cc2_bp_int cc2l_bp_int out_bp_int vdd vss vdd vss tgate
xs_lpsum_bp_int lpsum_bp_int vcm vdd vss vdd vss tgate
* 0.5 pF pin load and the 2 pF noise load inside int_bp
xload_bp_int vss out_bp_int cap_cmim w=40.825u l=40.825u
xwire_sum_bp_int sum_bp_int vss cparasitic c=30f
xwire_inm_bp_int fb_bp_int vss cparasitic c=10f
xwire_out_bp_int out_bp_int vss cparasitic c=40f
rdc_sum_bp_int sum_bp_int vcm 1e9
rdc_inm_bp_int fb_bp_int out_bp_int 1e9

* int_bp holding (p1)
xamp_bp_hold vcm inm_bp_hold out_bp_hold vbp2 vbpc2 vbnc2 vbn2 vdd vss ota
vprobe_bp_hold inm_bp_hold fb_bp_hold dc 0 ac 0
iprobe_bp_hold 0 inm_bp_hold dc 0 ac 0
xc4_bp_hold c4a_bp_hold out_bp_hold cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xs_c4_bp_hold c4a_bp_hold fb_bp_hold vdd vss vdd vss tgate
xc3_bp_hold fb_bp_hold sum_bp_hold cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xs_sum_bp_hold sum_bp_hold vcm vdd vss vdd vss tgate
xcd_bp_hold sum_bp_hold cdl_bp_hold cap_cmim w={unit_side} l={unit_side}
xs_cd_bp_hold cdl_bp_hold vcm vdd vss vdd vss tgate
xcin_bp_hold sum_bp_hold cinl_bp_hold cap_cmim w={unit_side} l={unit_side}
xs_cin_bp_hold cinl_bp_hold vcm vdd vss vdd vss tgate
xcc1_bp_hold sum_bp_hold cc1l_bp_hold cap_cmim w={unit_side*sqrt(5)} l={unit_side*sqrt(5)}
xs_cc1_bp_hold cc1l_bp_hold vcm vdd vss vdd vss tgate
xc2_bp_hold c2l_bp_hold out_bp_hold cap_cmim w={c2_side} l={c2_side}
xwire_c2l_bp_hold c2l_bp_hold vss cparasitic c=30f
xload_bp_hold vss out_bp_hold cap_cmim w=40.825u l=40.825u
xwire_sum_bp_hold sum_bp_hold vss cparasitic c=30f
xwire_inm_bp_hold fb_bp_hold vss cparasitic c=10f
xwire_out_bp_hold out_bp_hold vss cparasitic c=40f
rdc_c2l_bp_hold c2l_bp_hold vcm 1e9
rdc_inm_bp_hold fb_bp_hold out_bp_hold 1e9

* int_lp integrating (p1)
xamp_lp_int vcm inm_lp_int out_lp_int vbp3 vbpc3 vbnc3 vbn3 vdd vss ota
vprobe_lp_int inm_lp_int fb_lp_int dc 0 ac 0
iprobe_lp_int 0 inm_lp_int dc 0 ac 0
xc2_lp_int c2l_lp_int out_lp_int cap_cmim w={c2_side} l={c2_side}
xs_c2_lp_int c2l_lp_int sum_lp_int vdd vss vdd vss tgate
xcc2_lp_int sum_lp_int cc2l_lp_int cap_cmim w={unit_side*sqrt(5)} l={unit_side*sqrt(5)}
xs_cc2_lp_int cc2l_lp_int vcm vdd vss vdd vss tgate
xc3_lp_int fb_lp_int sum_lp_int cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xc4_lp_int c4a_lp_int out_lp_int cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xs_c4_lp_int c4a_lp_int vcm vdd vss vdd vss tgate
xpad_lp_int out_lp_int vss cparasitic c=100f
xwire_sum_lp_int sum_lp_int vss cparasitic c=30f
xwire_inm_lp_int fb_lp_int vss cparasitic c=10f
xwire_out_lp_int out_lp_int vss cparasitic c=40f
rdc_sum_lp_int sum_lp_int vcm 1e9
rdc_inm_lp_int fb_lp_int out_lp_int 1e9

* int_lp holding (p2), loaded by the int_bp loop branch
xamp_lp_hold vcm inm_lp_hold out_lp_hold vbp4 vbpc4 vbnc4 vbn4 vdd vss ota
vprobe_lp_hold inm_lp_hold fb_lp_hold dc 0 ac 0
iprobe_lp_hold 0 inm_lp_hold dc 0 ac 0
xc4_lp_hold c4a_lp_hold out_lp_hold cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xs_c4_lp_hold c4a_lp_hold fb_lp_hold vdd vss vdd vss tgate
xc3_lp_hold fb_lp_hold sum_lp_hold cap_cmim w={unit_side*sqrt(2)} l={unit_side*sqrt(2)}
xs_sum_lp_hold sum_lp_hold vcm vdd vss vdd vss tgate
xcc2_lp_hold sum_lp_hold cc2l_lp_hold cap_cmim w={unit_side*sqrt(5)} l={unit_side*sqrt(5)}
xs_cc2_lp_hold cc2l_lp_hold vcm vdd vss vdd vss tgate
xc2_lp_hold c2l_lp_hold out_lp_hold cap_cmim w={c2_side} l={c2_side}
xwire_c2l_lp_hold c2l_lp_hold vss cparasitic c=30f
xcc1_lp_hold vcm cc1l_lp_hold cap_cmim w={unit_side*sqrt(5)} l={unit_side*sqrt(5)}
xs_cc1_lp_hold cc1l_lp_hold out_lp_hold vdd vss vdd vss tgate
xpad_lp_hold out_lp_hold vss cparasitic c=100f
xwire_sum_lp_hold sum_lp_hold vss cparasitic c=30f
xwire_inm_lp_hold fb_lp_hold vss cparasitic c=10f
xwire_out_lp_hold out_lp_hold vss cparasitic c=40f
rdc_c2l_lp_hold c2l_lp_hold vcm 1e9
rdc_inm_lp_hold fb_lp_hold out_lp_hold 1e9

.control
op

* voltage injection, then current injection
foreach loop bp_int bp_hold lp_int lp_hold
  alter vprobe_$loop acmag = 1
end
ac dec 20 1 100meg
foreach loop bp_int bp_hold lp_int lp_hold
  alter vprobe_$loop acmag = 0
  alter iprobe_$loop acmag = 1
end
ac dec 20 1 100meg

set pm_deg = 180
set ugf_khz = 0
foreach loop bp_int bp_hold lp_int lp_hold
  let loop_gain = -1/(1-1/(2*(ac1.i(vprobe_$loop)*ac2.v(inm_$loop)-ac1.v(inm_$loop)*ac2.i(vprobe_$loop))+ac1.v(inm_$loop)+ac2.i(vprobe_$loop)))
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  let log_f = log10(frequency)

  * first downward crossing of 0 db, interpolated in log frequency
  let points = length(loop_db)
  let k = 1
  let found = 0
  while k < points
    if found = 0
      if loop_db[k] <= 0
        if loop_db[k-1] > 0
          let share = loop_db[k-1] / (loop_db[k-1] - loop_db[k])
          let ugf = 10^(log_f[k-1] + share * (log_f[k] - log_f[k-1]))
          let margin = 180 + loop_phase[k-1] + share * (loop_phase[k] - loop_phase[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "no unity-gain crossing for $loop"
    let margin = 0
    let ugf = 0
  end

  let ugf_k = ugf / 1e3
  echo "pm_{$loop}_deg = $&margin"
  echo "ugf_{$loop}_khz = $&ugf_k"
  if margin < $pm_deg
    set pm_deg = "$&margin"
    set ugf_khz = "$&ugf_k"
  end
end
echo "pm_deg = $pm_deg"
echo "ugf_worst_khz = $ugf_khz"
.endc
.end
