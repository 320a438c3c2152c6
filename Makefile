# nuthatch-sdm
PYTHON ?= python3
CONFIG := signoff/nuthatch.toml
SIM := signoff sim $(CONFIG)
DATE := $(shell date +%Y-%m-%d)

.PHONY: all test pytest signoff run tone crossings clean

all: build/sac_ctrl.so

build/sac_ctrl.so: rtl/sac_ctrl.sv scripts/build_sac.sh
	bash scripts/build_sac.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/sac_ctrl.so
	signoff run $(CONFIG)

test: pytest signoff

# whole modulator at tt on a short tone, with a plot of the integrators and the bitstream
run: build/sac_ctrl.so
	$(SIM) run --corner tt --samples 0
	$(PYTHON) -m nuthatch.plot build/signoff/nuthatch.sim.run/spec/run/tt/samples.txt build/run.png \
		"nuthatch-sdm schematic, tt, -3 dBFS 3.9 kHz"
	@echo "plot: build/run.png"

# 4096-cycle transistor spectrum at tt, over an hour of CPU; the result is recorded, failed or not
tone: build/sac_ctrl.so
	mkdir -p runs
	( $(SIM) tone --corner tt --samples 0; echo "exit status $$?" ) 2>&1 | tee runs/tone-tt-$(DATE).txt

# each block's shortest bench at the crossings of the supply, temperature and process ranges,
# outside CI; the result is recorded, failed or not
CROSSINGS := ss_hot,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_lowrc_cold,ss_lowrc_hot
CROSSING_BENCHES := ota1 ota2 comparator clockgen saclogic trimcharge
crossings: build/sac_ctrl.so
	mkdir -p runs
	( for bench in $(CROSSING_BENCHES); do \
		echo "signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2"; \
		signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2; \
		echo "exit status $$?"; \
	done ) 2>&1 | tee runs/crossings-$(DATE).txt

clean:
	rm -rf build
