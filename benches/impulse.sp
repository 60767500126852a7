RIEVA impulse response of the whole filter
.param pulse_height=0.15

* Steps of up to 2 us move Q, f0 and the centre gain of the 1 kHz range by at most 0.007 dB, 0.005%
* and 0.005 dB against 0.1 us. The 250 Hz range keeps 0.1 us: its coefficients are four times
* smaller, and 2 us steps moved its Q by 0.17 dB and its gain by 0.16 dB at the slow corner.
.csparam step_limit = {range_sel > 0.5 ? 0.1u : 2u}
.include filter_fixture.spice

* one input sample, taken at the end of p1 at 262.5 us
vvin vin_source 0 pulse({vcm} {vcm+pulse_height} 255u 10n 10n 15u 1)

.control
* start from empty capacitors: the operating point of the floating plates is undefined, and the
* transient fallback left states that stalled ngspice at later clock edges
save v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
tran 50n 5.28m 0 $&step_limit uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
.endc
.end
