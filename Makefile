PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
DESIGN := design/doherty28.toml
CONFIG := signoff/doherty28.toml

export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all deps views schematic forms models layout lock signoff test droop-reference loadpull clean

all: views signoff

views: deps schematic forms models layout

# PYTHON PACKAGES
deps: build/.deps

build/.deps: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

# SCHEMATIC
# The committed copy is what signoff compares; build/ holds the fresh one.
CELLS := pa_cell aux_cell doherty28_core
schematic: $(CELLS:%=build/schematic/%.spice) build/schematic/coils.spice

$(CELLS:%=build/schematic/%.spice): build/schematic/%.spice: $(DESIGN) doherty/design.py doherty/schematic.py doherty/__main__.py
	$(PYTHON) -m doherty schematic --design $(DESIGN) --cell $* --out $@

build/schematic/coils.spice: $(DESIGN) doherty/design.py doherty/transformer.py doherty/coil_schematic.py
	$(PYTHON) -m doherty.coil_schematic --design $(DESIGN) --out $@

# COMBINER CLOSED FORMS
# The sympy derivation writes doherty/combiner_forms.py; build/ holds the fresh one that signoff compares.
forms: build/doherty/combiner_forms.py

build/doherty/combiner_forms.py: doherty/combiner_derivation.py
	$(PYTHON) -m doherty.combiner_derivation $@

# TRANSFORMER MODELS
# Written from the design file at every build, for the [spice] include of the sign-off configuration.
models: build/models/transformers.spice

build/models/transformers.spice: $(DESIGN) doherty/transformer.py doherty/design.py doherty/__main__.py
	$(PYTHON) -m doherty transformers --design $(DESIGN) --out $@

# LAYOUT
layout: build/gds/doherty28_core.gds coils

# The kit's PCell library writes and deletes a file of fixed name in TMPDIR at start-up, so each
# KLayout run here takes a TMPDIR of its own, away from any other KLayout started at the same time.
# One generator draws both power cells.
build/gds/pa_cell.gds build/gds/aux_cell.gds: build/gds/%.gds: $(DESIGN) doherty/design.py layout/pa_cell.py layout/sg13g2.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/pa_cell.py -rd design=$(DESIGN) -rd cell=$* \
	    -rd output=$@; status=$$?; rm -rf $$scratch; exit $$status

build/gds/doherty28_core.gds: build/gds/pa_cell.gds build/gds/aux_cell.gds $(DESIGN) layout/doherty28_core.py layout/sg13g2.py \
    doherty/design.py doherty/schematic.py doherty/transformer.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/doherty28_core.py -rd design=$(DESIGN) \
	    -rd main=build/gds/pa_cell.gds -rd aux=build/gds/aux_cell.gds -rd output=$@; \
	status=$$?; rm -rf $$scratch; exit $$status

# Transformer coils, one top cell each
COILS := tf1 tf2 interstage splitter balun
.PHONY: coils
coils: $(COILS:%=build/gds/%.gds)

$(COILS:%=build/gds/%.gds): build/gds/%.gds: $(DESIGN) doherty/transformer.py layout/transformer.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/transformer.py -rd design=$(DESIGN) -rd name=$* \
	    -rd output=$@; status=$$?; rm -rf $$scratch; exit $$status

# SIGN-OFF
# The limits are a copy of the locked file; 'make lock' renews it.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: views
	signoff run $(CONFIG) -v

test: views
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) -v

# SETTLING REFERENCE
# Outside CI. At each corner of the droop bench its Psat point is held against a free run that goes on
# for 45 ns and more, until its fitted error is under 0.05 mV. Each corner prints its comparison.
DROOP_CORNERS := typical wcs_ss_hot bcs_ff_cold

droop-reference: views
	for corner in $(DROOP_CORNERS); do \
	    signoff sim $(CONFIG) droop_reference --corner $$corner || exit 1; \
	done

# POWER-CELL CLOSURE STUDY
# Outside CI. The load-pull of every option at every corner of the limits, each corner a signoff sim of
# the study bench on the extracted cell; the results gather in build/loadpull, and the tables of
# doc/power_cell.md come from them. The grid of loads of the stack of 3 follows, in build/loadpull_grid.
LOADPULL_CORNERS := typical wcs_ss_hot bcs_ff_cold bcs_ss_cold wcs_ff_hot wcs_ss_cold wcs_ff_cold bcs_ss_hot bcs_ff_hot

loadpull: views
	for corner in $(LOADPULL_CORNERS); do \
	    signoff sim $(CONFIG) loadpull_study --corner $$corner || exit 1; \
	done
	for corner in $(LOADPULL_CORNERS); do \
	    signoff sim $(CONFIG) loadpull_grid --corner $$corner || exit 1; \
	done
	$(PYTHON) -m doherty loadpull-table build/loadpull
	$(PYTHON) -m doherty loadpull-table build/loadpull_grid

clean:
	rm -rf build
