# Murqo build

PYTHON ?= python3
BUILD ?= build
SPEC ?= specs/qrxo.toml
JOBS ?= 2
SIGNOFF ?= signoff/qrxo.toml

# Run the checkout's own sources, also in the copies that the fault runs patch.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all setup size views redraw update-views signoff signoff-run pytest coupling-table coupling-extracted coupling-half lag-table band-table study quad-length test clean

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

# netlists, GDS and LEF again from the sizes already in the build folder, without sizing again; the faults' build
redraw: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) views

# copy the rebuilt netlists and LEF over the committed ones
update-views: views
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/*.lef lef/

# the project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff: views
	$(MAKE) signoff-run

# the sign-off of the views already in the build folder
signoff-run:
	signoff run $(SIGNOFF) 2>&1 | tee $(BUILD)/signoff.log
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# quadrature error of the schematic qrxo against the coupling width, for the coupling's sizing; it reads the band plan
# of the last 'make size' and the extracted netlists of 'make signoff', its coupling_tenth fault and 'make coupling-half'
coupling-table: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) coupling-table --jobs $(JOBS)

# the coupling table's extracted rows again, its schematic rows kept, after a layout change that leaves the schematic
# as it is; it reads the same netlists as coupling-table
coupling-extracted: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) coupling-table --jobs $(JOBS) --schematic-from specs/qrxo.coupling.csv

# the qrxo with its coupling devices at half their sized width in the netlists and the layout, all else as sized,
# extracted in a copy of the checkout
HALF := $(BUILD)/coupling_half
coupling-half: views
	rm -rf $(HALF) && mkdir -p $(HALF)/build
	git ls-files -z | xargs -0 cp --parents -t $(HALF)
	cp $(BUILD)/*.sizes.json $(BUILD)/*.figures.json $(BUILD)/qrxo.plan.json $(HALF)/build/
	cp -r $(BUILD)/characterisation $(HALF)/build/
	$(PYTHON) benches/coupling_half.py $(HALF)/build
	cd $(HALF) && $(PYTHON) -m murqo.cli --build build views && signoff run $(SIGNOFF) --only pex

# lock time of the coupled schematic cores from the wrong sense against the lag, for the lag's sizing
lag-table: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) lag-table --jobs $(JOBS)

# frequency of the coupled schematic cores against the timing capacitor, for the band plan
band-table: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) band-table --jobs $(JOBS)

# hand equations against ngspice runs of the schematic core and mixer, the lag's sense margin over random starts, the
# kit's rppd mismatch, the quadrature budget, the coupling-width sweep, the I-to-Q crosstalk and the LO drive study;
# the sweep's extracted points need 'make signoff' and 'make coupling-half', the crosstalk and drive studies the
# netlist of 'make signoff', whose run SOURCE names
SOURCE ?= the last sign-off in the build folder
study: views
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) study
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) sense --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) mismatch --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) budget --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) coupling --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) crosstalk --jobs $(JOBS)
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) qmixer-check
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) drive-study --jobs $(JOBS) --source "$(SOURCE)"
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) mixer-study --jobs $(JOBS) --source "$(SOURCE)"
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) pnoise-study --jobs $(JOBS) --source "$(SOURCE)"
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) pnoise-split --jobs $(JOBS) --source "$(SOURCE)"

# the quad bench's two starts on the extracted qrxo of the last 'make signoff' at tt over 40 seeds, read again cut at
# shorter run lengths against the full runs
quad-length: setup
	$(PYTHON) -m murqo.cli --spec $(SPEC) --build $(BUILD) quad-length --jobs $(JOBS)

# The tests run beside the sign-off once the views are built, so that neither leaves a core idle for long. They run at
# the lowest priority, so that they take the time that the sign-off leaves idle (its single-threaded extraction, and
# the fault runs, where one fault outlasts the other) rather than slowing its benches. The tests write only to their
# own temporary folders.
test: views
	$(MAKE) -j2 pytest signoff-run PYTEST_PREFIX="nice -n 19"

pytest: setup
	$(PYTEST_PREFIX) $(PYTHON) -m pytest -v

clean:
	rm -rf $(BUILD)
