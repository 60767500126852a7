.include ../spice/rieva.spice
xdut vdd 0 vcm iref clk vin range_sel clear out_bp out_lp p2_out rieva

* supply, reference and virtual ground
vsupply vdd 0 {vdd}
iref_source vdd iref 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10k

* 40 kHz clock, high for p1
.include clock_filter.spice
rclk clk_source clk 1k

* clear for the first four periods
vclear clear_source 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
rclear clear_source clear 1k
vrange range_source 0 {range_sel*vdd}
rrange range_source range_sel 1k

* input from a 10 kohm source, its waveform set by each bench
rvin vin_source vin 10k

* loads
cout out_bp 0 0.5p
csample p2_out 0 0.5p
cpad out_lp 0 0.1p
