RIEVA range change from 1 kHz to 250 Hz by rieva_ctrl co-simulated from its RTL, then the impulse response
.param tone=0.15 pulse_height=0.15

.include ../spice/rieva.spice
xdut vdd 0 vcm iref clk vin range_sel clear out_bp out_lp p2_out rieva

* rieva_ctrl in Icarus Verilog, built by make into build/ctrl
ain [clk_ctrl rst_n range_req] [clk_logic rst_n_logic range_req_logic] ctrl_inputs
actrl [clk_logic rst_n_logic range_req_logic] [range_sel_logic clear_logic ready_logic] ctrl_logic
aout [range_sel_logic clear_logic ready_logic] [range_sel_source clear_source ready_source] ctrl_outputs
rrange range_sel_source range_sel 1k
rclear clear_source clear 1k
rready ready_source ready 1k

* The bridges and d_cosim default to 1 ns each. They are shortened, so that range_sel and clear follow
* clk by about 1 ns as from a flop of the kit. Part of that is adc_bridge, which sees a crossing only at
* the next accepted time point.
.model ctrl_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/rieva_ctrl_cosim.vvp"] delay=0.4n
.model ctrl_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* supply, reference and virtual ground
vsupply vdd 0 {vdd}
iref_source vdd iref 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10k

* 40 kHz clock, high for p1
.include clock_filter.spice
rclk clk_source clk 1k

* the logic takes the bench clock through its own 1 kohm, as in the gate-level bench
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
* XSPICE lowers trtol to 1 for the whole circuit once it holds an A device. It is set back to the
* trtol of the project's options.
set xtrtol=14

* start from empty capacitors, as in the other whole-filter decks
* The step limit stays at 0.1 us, unlike the other whole-filter decks. With 2 us out_bp carried about
* 1 uV of step error, and the pole fit of the 1 mV response at 250 Hz then moved by up to 0.5 dB in Q
* with the number of cycles fitted.
save v(out_bp) v(out_lp) v(p2_out) v(vin) v(vcm) v(range_sel) v(clear) v(range_req)
tran 50n 3.36m 0 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(out_bp) v(out_lp) v(p2_out) v(vin) v(vcm) v(range_sel) v(clear) v(range_req)
.endc
.end
