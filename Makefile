CONFIG := signoff/rieva.toml
JOBS ?= $(shell nproc)
SIM := signoff sim $(CONFIG) -j $(JOBS)
BENCHES := impulse offset supply settling stability ota_dc noise_estimate clockgen tgate
FILTER_RUNS := build/filter/spec/impulse

.PHONY: all filter test unit signoff $(BENCHES) crossings clean

all: filter

# main job: whole filter at tt, both ranges, with the impulse-response plots
filter:
	$(SIM) impulse --corner tt --out build/filter
	python3 tools/sampled_fit.py impulse --data "$(firstword $(wildcard $(FILTER_RUNS)/tt_range_sel_0*/samples.txt))" --plot doc/plots/impulse_1khz_tt.png
	python3 tools/sampled_fit.py impulse --data "$(firstword $(wildcard $(FILTER_RUNS)/tt_range_sel_1*/samples.txt))" --plot doc/plots/impulse_250hz_tt.png

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

# one bench at every corner of its rows
$(BENCHES):
	$(SIM) $@ --out build/bench/$@

clean:
	rm -rf build
