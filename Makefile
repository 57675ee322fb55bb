PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
STEP := .ci/step
SAMPLE := --cells dfxtp_1 --corner tt --vdd 1.8 --temp 25

.PHONY: install run test pytest sample plain check signoff pending clean

$(BIN)/covet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e .
	touch $@

install: $(BIN)/covet

run: install
	$(BIN)/covet constrain $(SAMPLE) --jobs $(JOBS)
	$(BIN)/covet sheet --cell dfxtp_1 --out build/

test: install
	rm -rf build/ci && mkdir -p build/ci
	$(STEP) pytest $(BIN)/pytest -q
	$(STEP) sample $(MAKE) --no-print-directory sample
	$(STEP) plain $(MAKE) --no-print-directory plain
	$(STEP) check $(MAKE) --no-print-directory check
	$(STEP) signoff-covet signoff run signoff/covet.toml
	$(STEP) signoff-plain signoff run signoff/plain.toml
	$(STEP) pending $(BIN)/python -m covet.pending signoff/pending
	cat build/ci/steps.tsv

sample: install
	rm -rf build/cache build/runs build/results build/lib
	$(BIN)/covet constrain $(SAMPLE) --jobs $(JOBS)
	$(BIN)/covet sheet --cell dfxtp_1 --out build/

plain: install
	rm -rf build/plain
	$(BIN)/covet constrain $(SAMPLE) --jobs $(JOBS) --netlist plain
	$(BIN)/covet sheet --cell dfxtp_1 --netlist plain --out build/plain/

check: install
	$(BIN)/covet check $(SAMPLE) --jobs $(JOBS) --direct --reference

clean:
	rm -rf build
