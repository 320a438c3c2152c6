# nuthatch-sdm
PYTHON ?= python3
CONFIG := signoff/nuthatch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
DATE := $(shell date +%Y-%m-%d)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn cells, one script each under layout/
LAYOUTS := ota2 sc2

.PHONY: all test pytest signoff run tone crossings layout layout-png flow model-curves power-blocks clean

all: build/sac_ctrl.so layout

build/sac_ctrl.so: rtl/sac_ctrl.sv scripts/build_sac.sh
	bash scripts/build_sac.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/sac_ctrl.so layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# whole modulator at tt on a short tone, with a plot of the integrators and the bitstream
run: build/sac_ctrl.so
	$(SIM) run --corner tt --samples 0
	$(PYTHON) -m nuthatch.plot build/signoff/nuthatch.sim.run/spec/run/tt/samples.txt build/run.png \
		"nuthatch-sdm schematic, tt, -3 dBFS 3.9 kHz"
	@echo "plot: build/run.png"

# 2048-cycle transistor spectrum at tt, a few hours of CPU; the result is recorded, failed or not
tone: build/sac_ctrl.so
	mkdir -p runs
	( $(SIM) tone --corner tt --samples 0; echo "exit status $$?" ) 2>&1 | tee runs/tone-tt-$(DATE)-2048.txt
	$(PYTHON) -m nuthatch.plot spectrum build/signoff/nuthatch.sim.tone/spec/tone/tt/samples.txt \
		runs/tone-tt-$(DATE)-2048.png "nuthatch-sdm, ota2 and sc2 extracted, tt, -3 dBFS 1220.7 Hz, 2048 cycles" 1.8 2048

# the datasheet's model curves at tt, from a model bench run's block figures; recorded under runs/
model-curves:
	$(SIM) model --corner tt --samples 0
	$(PYTHON) -m nuthatch.curves build/signoff/nuthatch.sim.model/spec/model/tt/params.txt \
		runs/model-curves-tt-$(DATE).txt doc "tt, block runs of $(DATE)"

# supply power of each block at tt on the power bench's tone; recorded under runs/
power-blocks: build/sac_ctrl.so
	mkdir -p runs
	( $(SIM) powerblocks --corner tt --samples 0; echo "exit status $$?" ) 2>&1 | tee runs/power-blocks-tt-$(DATE).txt

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic exits normally after a script error, so the GDS itself is the proof of a good run.
build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "layout: $* failed, see build/layout/$*.log" >&2; exit 1; }
	@grep "^$*:" build/layout/$*.log

# pictures of the drawn cells for the documents
layout-png: $(LAYOUTS:%=doc/layout-%.png)

doc/layout-%.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd cell=$* -rd gds=$< -rd png=$@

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

# SAC logic through the stock OpenROAD flow, with its slack and routing figures
flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh

clean:
	rm -rf build
