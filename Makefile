# Suwara build and checks

CONFIG := signoff/suwara.toml
CROSSINGS := signoff/crossings.toml
BENCH ?= dc
CORNER ?= tt
PYTHON ?= python3

.PHONY: all run test unit gmid bench signoff crossings clean

all: gmid

# Main job: the modulator at tt for DC inputs of +-0.25 FS, without the mismatch samples
run:
	signoff sim $(CONFIG) dc --corner tt --samples 0

# What CI runs
test: gmid unit signoff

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

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
