export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

TOOL := target/release/kumbiasizer
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build tables signoff test clean

all: build signoff

build:
	cargo build --release --locked
	$(TOOL) netlist iref
	$(TOOL) leaves iref
	# the kit's PCell library writes fixed names under the temporary folder, so each run gets its own
	mkdir -p build/leaf/tmp
	TMPDIR=$(CURDIR)/build/leaf/tmp KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd leaves=build/leaf/iref.leaves -rd out=build/leaf -r scripts/leaf.py
	$(TOOL) layout iref
	$(TOOL) budget iref

tables:
	cargo build --release --locked
	$(TOOL) tables

signoff:
	signoff run signoff/iref.toml

test:
	cargo test --locked

clean:
	rm -rf build
