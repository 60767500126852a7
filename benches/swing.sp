RIEVA output swing and distortion at f0
.param amplitude=0.15
.include filter_fixture.spice

* 150 mV at f0 gives 300 mVpp at out_bp
vvin vin_source 0 sin({vcm} {amplitude} {range_sel ? 250 : 1000} 0)

* five time constants of the pole pair (Q / pi f0) before a record of 160 samples
.csparam stop_time = {range_sel ? 40m : 12m}

.control
save v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
tran 50n $&stop_time 0 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
.endc
.end
