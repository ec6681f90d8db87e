# geode-vref: the reference at typical by default, one bench with make bench, everything with make test.
PYTHON ?= python3
BENCHES := dc trim noise iq psrr startup startup_load loop function line core model
BENCH ?= dc
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8

.PHONY: all figures bench op test pytest rebuild signoff pending plots clean layout extracted layout-png model noise-record datasheet
.DEFAULT_GOAL := all

include mk/flicker.mk

all: figures

# REFERENCE AT TYPICAL
# Every drawn leaf is simulated from its extraction; the start-up is not drawn yet.
DRAWN := vref_core vref_amp vref_bias
EXTRACTED := $(patsubst %,build/layout/%.extracted.spice,$(DRAWN))
LEAF_OPTIONS := $(foreach cell,$(DRAWN),--leaf $(cell)=build/layout/$(cell).extracted.spice)

figures: extracted
	@for bench in $(BENCHES); do $(PYTHON) tools/bench.py $$bench --corner tt $(LEAF_OPTIONS) || exit 1; done

# ONE BENCH AT ONE CORNER
bench:
	$(PYTHON) tools/bench.py $(BENCH) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) $(if $(MODE),--mode $(MODE)) $(if $(PASSIVES),--passives $(PASSIVES)) $(if $(CORE),--core $(CORE)) $(if $(filter extracted,$(LEAVES)),$(LEAF_OPTIONS))

# OPERATING POINT FOR THE SIZING
op: build/op/tt.txt

build/op/tt.txt: bench/op.sp bench/pins.spice $(wildcard circuit/*.spice) tools/bench.py
	@mkdir -p $(@D)
	$(PYTHON) tools/bench.py op --corner tt --mode lp --plain > $@.tmp && mv $@.tmp $@

# FROM SOURCE
# The sizes are rebuilt beside the committed copy, and signoff's rebuilt check holds the two equal.
rebuild: build/size/amp_sizes.spice

build/size/amp_sizes.spice: build/op/tt.txt $(FLICKER_SIZE_TABLES) $(wildcard flicker/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m flicker size --mode lp --op build/op/tt.txt --pair build/tables/pmos_L4u.csv \
		--mirror build/tables/nmos_L4u.csv --out $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rebuild layout extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@if [ -s signoff/pending ]; then echo "signoff/pending:"; cat signoff/pending; else echo "signoff/pending: no open row"; fi

test: rebuild model layout extracted
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory -j4 datasheet || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# BEHAVIOURAL MODEL
# The model bench compiles its own copy; this one is for simulations of the chip around the IP.
model: build/model/vref.osdi

build/model/vref.osdi: model/vref.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# DATASHEET
# The sign-off reports are made only where missing, since a whole run takes many minutes.
SIGNOFF_REPORTS := $(patsubst signoff/%.toml,build/signoff/%/report.json,$(CONFIGS))

# TRIM_LOG= names another trim log at tt than the last run's, such as one from signoff sim.
datasheet: $(SIGNOFF_REPORTS) noise-record plots doc/img/vref_core_layout.png
	$(PYTHON) tools/datasheet.py $(if $(TRIM_LOG),--trim-log $(TRIM_LOG))

build/signoff/%/report.json:
	$(MAKE) --no-print-directory rebuild layout extracted
	signoff run signoff/$*.toml

# Records too long for CI come from the model, fitted at typical to the extracted core.
noise-record: extracted
	$(PYTHON) tools/noise_record.py

# DATASHEET CURVES
PLOT_IMAGES := $(patsubst %,doc/img/%.png,vref_temperature noise_density psrr startup mode_step line_step)

plots: $(PLOT_IMAGES)

$(PLOT_IMAGES): tools/plots.py tools/bench.py $(wildcard bench/plot/*.sp) bench/pins.spice bench/guess.spice \
		$(wildcard circuit/*.spice) $(EXTRACTED)
	$(PYTHON) tools/plots.py $(basename $(notdir $@))

# DRAWN LEAVES
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/vref_core.gds: layout/vref_core.py layout/parts.py layout/devices.py circuit/vref_core.spice circuit/amp_sizes.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/vref_core.py --out $@

build/layout/vref_amp.gds: layout/vref_amp.py layout/parts.py layout/devices.py circuit/vref_amp.spice circuit/amp_sizes.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/vref_amp.py --out $@

build/layout/vref_bias.gds: layout/vref_bias.py layout/parts.py layout/devices.py circuit/vref_bias.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/vref_bias.py --out $@

# Magic's netlist drops the schematic's selft=0 and keeps shorted dummies, so the simulated netlist
# gets selft=0 back and leaves the dummies out.
extracted: $(EXTRACTED)

build/layout/%.extracted.spice: build/layout/%.gds layout/extracted.py layout/extract.toml
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/extracted.py build/extracted/$*.spice $@ $(if $(filter vref_amp,$*),--without-npn)

layout-png: $(patsubst %,doc/img/%_layout.png,$(DRAWN))

doc/img/%_layout.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py --width 700 $< $@
