export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

TOOL := target/release/kumbiasizer
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV := build/venv
MC_SAMPLES := 500
MC_CORES := 2
MC_DIR := build/mc
MC_SIM := signoff sim signoff/iref.toml dc --corner tt_27 --samples $(MC_SAMPLES) -j $(MC_CORES) --out $(MC_DIR)/sim

# the spot check of `make test`: random biases against direct operating points
CHECK_POINTS := 40
CHECK_SEED := 1
CHECK_CORNERS := --corner tt_27 --corner ss_m40 --corner ff_125

.PHONY: all size build check tables venv signoff crossings lna iref-trim crosscheck model datasheet datasheet-lna mc picture test clean

all: size build signoff

tables:
	cargo build --release --locked
	$(TOOL) tables

size: tables
	$(TOOL) size iref
	$(TOOL) size iref_trim
	$(TOOL) size lna

# the Python that the scripts import, pinned; the stamp names the pins so that a new pin installs again
VENV_PACKAGES := matplotlib==3.11.2 scikit-rf==2.2.0
VENV_STAMP := $(VENV)/.installed

venv:
	@if [ "$$(cat $(VENV_STAMP) 2>/dev/null)" != "$(VENV_PACKAGES)" ]; then \
		python3 -m venv $(VENV) && $(VENV)/bin/pip install --quiet $(VENV_PACKAGES) && echo "$(VENV_PACKAGES)" > $(VENV_STAMP); \
	fi

# the kit's PCell library writes fixed file names under the temporary folder,
# so every KLayout run gets a folder of its own
build:
	cargo build --release --locked
	$(TOOL) netlist iref
	$(TOOL) netlist iref_trim
	$(TOOL) netlist lna
	python3 benches/iref_trim/decks.py build/decks/iref_trim
	$(TOOL) leaves lna
	mkdir -p build/leaf/tmp
	# the LNA's list holds its iref instance's leaves too, so one KLayout run draws every leaf
	TMPDIR=$(CURDIR)/build/leaf/tmp KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd leaves=build/leaf/lna.leaves -rd out=build/leaf -r scripts/leaf.py
	$(TOOL) layout iref
	$(TOOL) layout lna
	$(TOOL) budget iref
	mkdir -p build/osdi
	openvaf views/iref.va -o build/osdi/iref.osdi

# the own layout rules stay out of build, so that a fault whose layout breaks them still builds
check:
	$(TOOL) check iref
	$(TOOL) check lna

signoff:
	signoff run signoff/iref.toml

crossings:
	signoff run signoff/iref-crossings.toml

lna: venv
	signoff run signoff/lna.toml

# the trimmed reference and its resistor crossings, on the schematic until its layout is drawn
iref-trim:
	signoff run signoff/iref-trim.toml
	signoff run signoff/iref-trim-crossings.toml

# the S11, gain and noise figure at tt_27 against a second simulation and the hand relations
crosscheck: venv
	$(VENV)/bin/python scripts/lna_crosscheck.py --netlist build/netlist/lna.spice --out build/crosscheck/lna

# views/iref.va is fitted to one extracted run at tt_27 and committed
model: build
	signoff extract signoff/iref.toml
	python3 scripts/fit_iref_model.py build/extracted/iref.spice views/iref.va

# from the last whole runs of make signoff and make crossings, which must be of HEAD
datasheet: venv
	$(VENV)/bin/python scripts/datasheet.py --commit $$(git rev-parse --short HEAD) \
		--command "signoff run signoff/iref.toml" --crossings-command "signoff run signoff/iref-crossings.toml"

# from the last whole run of make lna, which must be of HEAD, with the notes of docs/lna-design.md when that file exists
datasheet-lna: venv
	$(VENV)/bin/python scripts/datasheet.py --block lna -j 2 --commit $$(git rev-parse --short HEAD) \
		--command "signoff run signoff/lna.toml" $(if $(wildcard docs/lna-design.md),--design docs/lna-design.md)

picture:
	klayout -zz -rd gds=build/gds/iref.gds -rd lyp=$(KLAYOUT_KIT)/tech/sg13g2.lyp -rd out=docs/iref-layout.png -r scripts/layout_png.py
	klayout -zz -rd gds=build/gds/lna.gds -rd lyp=$(KLAYOUT_KIT)/tech/sg13g2.lyp -rd out=docs/lna-layout.png -r scripts/layout_png.py

# a sample outside the band makes signoff sim exit 1 with every value written,
# so its status is only printed and the report script judges the values.
# signoff leaves its folder alone when the configuration fails to load, so the
# old one is removed first to keep a stale values.csv out of the report.
mc: build venv
	rm -rf $(MC_DIR)
	mkdir -p $(MC_DIR)
	start=$$(date +%s); \
	$(MC_SIM) || echo "mc: signoff sim exited $$?"; \
	echo $$(( $$(date +%s) - start )) > $(MC_DIR)/seconds
	$(VENV)/bin/python scripts/mc_report.py $(MC_DIR)/sim/spec/values.csv --samples $(MC_SAMPLES) \
		--limits signoff/iref.limits.toml --command "$(MC_SIM)" --commit $$(git rev-parse --short HEAD) --seconds $$(cat $(MC_DIR)/seconds) \
		--report reports/iref-mc.md --plot reports/iref-mc.png

# the model comparison needs the extracted netlist, so the tests build and extract first
test: tables build venv
	$(TOOL) tables --check $(CHECK_POINTS) --seed $(CHECK_SEED) $(CHECK_CORNERS)
	cargo test --locked
	signoff extract signoff/iref.toml
	python3 -m unittest discover -s tests/python -v
	$(VENV)/bin/python -m unittest discover -s tests/rf -v

clean:
	rm -rf build
