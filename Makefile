export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

TOOL := target/release/kumbiasizer
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all size build tables signoff test clean

all: size build signoff

tables:
	cargo build --release --locked
	$(TOOL) tables

size: tables
	$(TOOL) size iref

# the kit's PCell library writes fixed file names under the temporary folder,
# so every KLayout run gets a folder of its own
build:
	cargo build --release --locked
	$(TOOL) netlist iref
	$(TOOL) leaves iref
	mkdir -p build/leaf/tmp
	TMPDIR=$(CURDIR)/build/leaf/tmp KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd leaves=build/leaf/iref.leaves -rd out=build/leaf -r scripts/leaf.py
	$(TOOL) layout iref
	$(TOOL) budget iref

signoff:
	signoff run signoff/iref.toml

test: tables
	cargo test --locked
	python3 -m unittest discover -s tests/python -v

clean:
	rm -rf build
