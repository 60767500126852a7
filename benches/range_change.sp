RIEVA range change from 1 kHz to 250 Hz by rieva_ctrl, then the impulse response
.param tone=0.15 pulse_height=0.15

* The charge tolerance is lowered from 10 fC to 1 fC, so that the step control sees the
* nodes of the standard cells. At the default, nanosecond steps across a flop's latch were
* accepted, and the latch flipped with its clock steady.
* Every node gets 1 Tohm to ground, because the stack nodes of the standard cells float
* while both of their transistors are off. Without it the run stopped at timestep too small
* 3 ns into a clk edge. The leak is below 1 pA on every node of the filter.
.options chgtol=1e-15 rshunt=1e12
.include ../spice/rieva.spice
.include ../spice/rieva_ctrl.spice
xdut vdd 0 vcm iref clk vin range_sel clear out_bp out_lp p2_out rieva
xctrl clk_ctrl rst_n range_req range_sel clear ready vdd 0 rieva_ctrl

* supply, reference and virtual ground
vsupply vdd 0 {vdd}
iref_source vdd iref 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10k

* 40 kHz clock, high for p1
.include clock_filter.spice
rclk clk_source clk 1k

* the logic's own 1 kohm, so that clockgen sees the drive of the other whole-filter decks
rclk_ctrl clk_source clk_ctrl 1k

* reset released at 35 us, so clear falls at 175 us
vreset reset_source 0 pwl(0 0 35u 0 35.01u {vdd})
rreset reset_source rst_n 1k

* request for 250 Hz at 505 us, a fifth of a period after a rising clk edge
vrequest request_source 0 pwl(0 0 505u 0 505.01u {vdd})
rrequest request_source range_req 1k

* 1 kHz tone until 500 us, where it crosses zero, then one input sample taken at the end
* of p1 at 837.5 us, six periods after clear falls
btone tone_source 0 v={vcm} + {tone}*sin(2*pi*1k*time)*(time < 500u)
vpulse vin_source tone_source pulse(0 {pulse_height} 830u 10n 10n 15u 1)
rvin vin_source vin 10k

* loads
cout out_bp 0 0.5p
csample p2_out 0 0.5p
cpad out_lp 0 0.1p
cready ready 0 0.1p

.control
* start from empty capacitors, as in the other whole-filter decks
save v(out_bp) v(out_lp) v(p2_out) v(vin) v(vcm) v(range_sel) v(clear) v(range_req)
tran 50n 3.36m 0 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(out_bp) v(out_lp) v(p2_out) v(vin) v(vcm) v(range_sel) v(clear) v(range_req)
.endc
.end
