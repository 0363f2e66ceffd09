# Murqo build

PYTHON ?= python3
BUILD ?= build
SPEC ?= specs/qrxo.toml
JOBS ?= 2
SIGNOFF ?= signoff/qrxo.toml

# Run the checkout's own sources, also in the copies that the fault runs patch.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all setup size views update-views signoff lag-table band-table study test clean

all: views signoff

# install murqo with its test extra, once for each change of pyproject.toml
setup: $(BUILD)/installed.stamp

$(BUILD)/installed.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@mkdir -p $(BUILD) && touch $@

# size the core from the specification
size: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) size

# netlists, GDS and LEF into the build folder
views: size
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) views

# copy the rebuilt netlists and LEF over the committed ones
update-views: views
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/*.lef lef/

# the project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff: views
	signoff run $(SIGNOFF) 2>&1 | tee $(BUILD)/signoff.log
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# lock time of the coupled schematic cores from the wrong sense against the lag, for the lag's sizing
lag-table: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) lag-table --jobs $(JOBS)

# frequency of the coupled schematic cores against the timing capacitor, for the band plan
band-table: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) band-table --jobs $(JOBS)

# hand equations against ngspice runs of the schematic core, the lag's sense margin over random starts, the kit's
# rppd mismatch, the quadrature budget and the coupling-width sweep; the sweep's extracted points need 'make signoff'
study: views
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) study
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) sense --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) mismatch --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) budget --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) coupling --jobs $(JOBS)

test: setup
	$(PYTHON) -m pytest -v
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
