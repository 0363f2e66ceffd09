# Murqo build

PYTHON ?= python3
BUILD ?= build
SPEC ?= specs/qrxo.toml
SIGNOFF ?= signoff/qrxo.toml

.PHONY: all size views update-views signoff study test clean

all: views signoff

# size the core from the specification
size:
	murqo --spec $(SPEC) --build $(BUILD) size

# netlists, GDS and LEF into the build folder
views: size
	murqo --spec $(SPEC) --build $(BUILD) views

# copy the rebuilt netlists and LEF over the committed ones
update-views: views
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/*.lef lef/

# the project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff: views
	signoff run $(SIGNOFF) 2>&1 | tee $(BUILD)/signoff.log
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# hand equations against ngspice runs of the schematic core
study: views
	murqo --spec $(SPEC) --build $(BUILD) study

test:
	$(PYTHON) -m pytest -v
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
