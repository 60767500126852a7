RIEVA supply current
.param pulse_height=0 range_sel=0
.include filter_fixture.spice

* one input sample, taken at the end of p1 at 262.5 us
vvin vin_source 0 pulse({vcm} {vcm+pulse_height} 255u 10n 10n 15u 1)

.control
* start from empty capacitors: the operating point of the floating plates is undefined, and the
* transient fallback left states that stalled ngspice at later clock edges
save i(vsupply)
tran 50n 1m 0 2u uic
meas tran idd_mean avg i(vsupply) from=0.5m to=1m
let idd_ua = -idd_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
