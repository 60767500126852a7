RIEVA output offset at the end of p2
.param pulse_height=0 range_sel=0
.include filter_fixture.spice

.control
save v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
tran 50n 2.72m 0.11m 0.1u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)
.endc
.end
