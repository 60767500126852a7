CONFIG := signoff/rieva.toml
JOBS ?= $(shell nproc)
SIM := signoff sim $(CONFIG) -j $(JOBS)
BENCHES := impulse offset supply settling stability ota_dc noise_estimate clockgen tgate model model_thd \
	ctrl_bench ctrl_flow range_change_cosim
FILTER_RUNS := build/filter/spec/impulse

.PHONY: all filter test unit signoff $(BENCHES) crossings swing range_change_gates gain_check model_plots model_charge clean

all: filter

# main job: whole filter at tt, both ranges, with the impulse-response plots
filter:
	$(SIM) impulse --corner tt --out build/filter
	python3 tools/sampled_fit.py impulse --data "$$(ls $(FILTER_RUNS)/tt_range_sel_0*/samples.txt | head -n 1)" --plot doc/plots/impulse_1khz_tt.png
	python3 tools/sampled_fit.py impulse --data "$$(ls $(FILTER_RUNS)/tt_range_sel_1*/samples.txt | head -n 1)" --plot doc/plots/impulse_250hz_tt.png

# the unit tests and both configurations at once, each printing its report when it ends
test:
	$(MAKE) --no-print-directory -j 3 --output-sync=target unit signoff int_bp

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

# one bench at every corner of its rows
$(BENCHES):
	$(SIM) $@ --out build/bench/$@

# records outside CI
CROSSING_BENCHES := ota_dc stability clockgen tgate supply settling noise_estimate

crossings:
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings
	python3 tools/crossings_table.py build/crossings/spec/values.csv > doc/crossings.md

swing:
	signoff sim signoff/crossings.toml swing --corner tt,slow_hot -j $(JOBS) --out build/swing
	signoff sim signoff/crossings.toml swing --corner tt --at range_sel=0 --at amplitude=0.075,0.3 -j $(JOBS) --out build/swing_amplitude

range_change_gates:
	signoff sim signoff/crossings.toml range_change --corner tt -j 1 --out build/range_change_gates

# datasheet curves of the real-number model at tt
model_plots: gain_check
	$(SIM) model_thd --corner tt --at range_sel=0,1 --out build/model_plots
	python3 tools/model_plots.py build/model_plots --check build/gain_check

# the model's THD with int_lp's switch charge from its block simulation, at tt
model_charge:
	signoff sim signoff/crossings.toml model_charge --corner tt --at range_sel=0,1 -j 2 --out build/model_charge

# one point of the model's Q against amplifier gain, on transistors with the bias raised
gain_check:
	signoff sim signoff/crossings.toml model_low_gain --corner tt --at range_sel=0 -j 1 --out build/gain_check

clean:
	rm -rf build

# drawn core: the GDS from its Magic script, and its own sign-off
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout_plot int_bp
layout: build/layout/int_bp.gds
layout_plot: build/layout/int_bp.gds
	python3 layout/int_bp_plot.py
build/layout/int_bp.gds: layout/int_bp.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int_bp.tcl </dev/null
	test -s $@
signoff filter crossings swing range_change_gates gain_check model_plots model_charge $(BENCHES): layout

# rieva_ctrl for d_cosim in range_change_cosim
build/ctrl/rieva_ctrl_cosim.vvp: benches/rieva_ctrl_cosim.sv rtl/rieva_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s rieva_ctrl_cosim -o $@ $^
signoff range_change_cosim: build/ctrl/rieva_ctrl_cosim.vvp
int_bp: layout
	signoff run signoff/int_bp.toml -j 2
