RIEVA output offset at the end of p2
.param pulse_height=0 range_sel=0
.include filter_fixture.spice

* one input sample, taken at the end of p1 at 262.5 us
vvin vin_source 0 pulse({vcm} {vcm+pulse_height} 255u 10n 10n 15u 1)

.control
* 16 cycles after clear: the offset fitted to them is within 20 uV of the fit to 34 cycles in each
* of the 14 mismatch samples compared, and mean plus 3 sigma within 1 uV (doc/offset_length.md)
* start from empty capacitors: the operating point of the floating plates is undefined, and the
* transient fallback left states that stalled ngspice at later clock edges
save v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
tran 50n 0.51m 0.11m 2u uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
.endc
.end
