# FLICKER FIT AND AMPLIFIER SIZING
PYTHON ?= python3
DEV ?= pmos
L ?= 4u
MODE ?= lp
OP ?= build/op/tt.txt
FLICKER_LENGTHS ?= 1u 4u 10u
FLICKER_SOURCES := flicker/tables.py flicker/kit.py .spiceinit
FLICKER_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib
FLICKER_TABLES := $(foreach dev,pmos nmos,$(foreach length,$(FLICKER_LENGTHS),build/tables/$(dev)_L$(length).csv))
FLICKER_SIZE_TABLES := build/tables/pmos_L4u.csv build/tables/nmos_L4u.csv

.PHONY: tables noisefit size

tables: build/tables/$(DEV)_L$(L).csv

build/tables/pmos_L%.csv: $(FLICKER_SOURCES) $(FLICKER_KIT)
	$(PYTHON) -m flicker tables --dev pmos --length $* --out build/tables

build/tables/nmos_L%.csv: $(FLICKER_SOURCES) $(FLICKER_KIT)
	$(PYTHON) -m flicker tables --dev nmos --length $* --out build/tables

noisefit: $(FLICKER_TABLES)
	$(PYTHON) -m flicker noisefit $^

size: $(OP) $(FLICKER_SIZE_TABLES)
	$(PYTHON) -m flicker size --mode $(MODE) --op $(OP) --pair build/tables/pmos_L4u.csv \
		--mirror build/tables/nmos_L4u.csv --out circuit/amp_sizes.spice
