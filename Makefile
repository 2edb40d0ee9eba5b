# Suwara build and checks

CONFIG := signoff/suwara.toml
CONFIGS := signoff/suwara.toml signoff/integrator1.toml
CROSSINGS := crossings/crossings.toml
HIGH_COLD_CORNERS := ss_high_cold,ss_high_cold_wcs,tt_high_cold
CROSSING_CORNERS := ff_low_hot,ss_low_cold_bcs,ff_high_hot_wcs,tt_wcs,tt_bcs,$(HIGH_COLD_CORNERS)
CROSSING_BENCHES := clockgen quantizer startup ota1 ota2 settle
CROSSING_JOBS ?= 5
BENCH ?= dc
RUN_NAME ?= signoff run in build/signoff/suwara
CORNER ?= tt
PYTHON ?= python3

.PHONY: all run test unit decimator gmid bench layout signoff crossings reference tighter datasheet clean

all: gmid

# Decimator testbenches in Icarus on test bitstreams, against the model's sinc3 (model/sinc3.py); the decimator bench feeds the model's bitstreams
decimator:
	bash tests/decimator/run.sh

# Main job: the modulator at tt for DC inputs of +-0.25 FS, without the mismatch samples
run:
	signoff sim $(CONFIG) dc --corner tt --samples 0

# What CI runs
test: gmid unit decimator signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

# gm/ID tables from the kit's models
gmid: build/gmid_tables.csv

build/gmid_tables.csv: tools/gmid.py
	mkdir -p build
	$(PYTHON) tools/gmid.py --out $@

# One bench at one corner, for example: make bench BENCH=settle CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Drawn first integrator, its devices made one at a time by KLayout
layout: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.py layout/pcell.py
	$(PYTHON) layout/integrator1.py

# Every configuration in signoff/, whole; a failure of either fails the target
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Shortest bench of each block at the crossings, and the long runs and the model where the latch's clock is
# shortest, outside CI; results go to doc/crossings.md
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench"; \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
		echo "crossings: $$bench exited with $$?"; \
	done
	echo "crossings: settle of integrator1 alone at 0.7 and 1.3 times its bias"
	signoff sim crossings/integrator1_bias.toml settle --corner slow_cold_ib07,slow_hot_ib07,tt_ib13,fast_hot_ib13 \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/settle_bias > build/crossings/settle_bias.log 2>&1; \
	echo "crossings: settle_bias exited with $$?"
	echo "crossings: dc and model at high supply and cold, where pc is shortest"
	signoff sim $(CROSSINGS) dc --corner $(HIGH_COLD_CORNERS) --at dcin=0.25,-0.25 --samples 0 -j $(CROSSING_JOBS) \
		--out build/crossings/dc > build/crossings/dc.log 2>&1; \
	echo "crossings: dc exited with $$?"
	signoff sim $(CROSSINGS) model --corner $(HIGH_COLD_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
		--out build/crossings/model > build/crossings/model.log 2>&1; \
	echo "crossings: model exited with $$?"

# The long runs' options against a fine-step reference over their first 64 cycles, outside CI
# (doc/notes on the step control of the long runs)
REFERENCE := reference/reference.toml
REFERENCE_JOBS ?= 8
reference: layout
	signoff sim $(REFERENCE) reference --corner tt,fast_hot --at dcin=0.25,-0.25 --samples 0 -j $(REFERENCE_JOBS) \
		--out build/reference/reference

# The same options on all 18 long runs with the grid's spacing halved and with reltol one step tighter,
# outside CI; with NANWATCH set to nanwatch's library, every run also logs its wild Newton iterates
# (tools/wild_count.py counts them)
NANWATCH ?=
WILD_ENV = $(if $(NANWATCH),LD_PRELOAD=$(abspath $(NANWATCH)) NANWATCH_WILD=10 NANWATCH_MAX=1000000)
tighter: layout
	$(WILD_ENV) signoff sim $(REFERENCE) tighter --corner tt,slow_cold,slow_hot,fast_hot --at dcin=0.25,-0.25 \
		--samples 0 -j $(REFERENCE_JOBS) --out build/reference/tighter
	$(WILD_ENV) signoff sim $(REFERENCE) tighter --corner tt --at dcin=0.25,-0.25 --samples 4 \
		-j $(REFERENCE_JOBS) --out build/reference/tighter_samples
	$(WILD_ENV) signoff sim $(REFERENCE) tighter_start --corner tt --at dcin=0.25,-0.25 --at nstart=1 --samples 0 \
		-j $(REFERENCE_JOBS) --out build/reference/tighter_start

# Datasheet plots from the runs of the last signoff run of signoff/suwara.toml
datasheet:
	$(PYTHON) tools/datasheet_plots.py --runs build/signoff/suwara/spec --run-name "$(RUN_NAME)" --out doc/plots

clean:
	rm -rf build
