PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# nproc also obeys OMP_NUM_THREADS and OMP_THREAD_LIMIT, so they are cleared to leave the affinity
# mask alone, as covet's own --jobs default does
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
STEP := .ci/step
SAMPLE := --cells dfxtp_1 --corner tt --vdd 1.8,0.9 --temp 25
PLAIN := --cells dfxtp_1 --corner tt --vdd 1.8 --temp 25
# the clock gate, whose grown grid keeps setup and hold at 1.8 V, so that a Liberty without the
# grid's added points has a table to miss (the fault kit_grid_only of signoff/covet.toml)
GATE := --cells dlclkp_1 --corner tt --vdd 1.8 --temp 25
RUN ?= of make test at commit $(shell git rev-parse --short=12 HEAD 2>/dev/null || echo unknown) on $(shell date -u +%Y-%m-%d)

.PHONY: install run test pytest sample plain check grid signoff pending library clean

$(BIN)/covet: pyproject.toml
	@echo "install: covet and the packages of pyproject.toml into $(VENV), each named by pip as it is fetched"
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --disable-pip-version-check --progress-bar off -e .
	touch $@

install: $(BIN)/covet

run: install
	$(BIN)/covet constrain $(PLAIN) --jobs $(JOBS)
	$(BIN)/covet sheet --cells dfxtp_1 --out build/

test: install
	rm -rf build/ci && mkdir -p build/ci
	$(STEP) pytest $(BIN)/pytest -q
	$(STEP) sample $(MAKE) --no-print-directory sample
	$(STEP) plain $(MAKE) --no-print-directory plain
	$(STEP) check $(MAKE) --no-print-directory check
	$(STEP) signoff-covet signoff run signoff/covet.toml
	$(STEP) signoff-plain signoff run signoff/plain.toml
	$(STEP) extract sh -c 'cells=$$($(BIN)/python -m covet.release --committed-cells) && $(BIN)/covet extract --cells "$$cells"'
	$(STEP) signoff-library signoff run signoff/library.toml
	$(STEP) report $(BIN)/python -m covet.report kit --run "$(RUN)" --out build/reports/kit_comparison.md
	cat build/reports/kit_comparison.md
	$(STEP) history $(BIN)/python -m covet.report history build/results/constrain/*/dfxtp_1.csv \
		build/plain/results/constrain/*/dfxtp_1.csv --run "$(RUN)" --out build/reports/history.md
	cat build/reports/history.md
	$(STEP) offgrid-report $(BIN)/python -m covet.report offgrid build/checks/*/dfxtp_1.offgrid.json \
		build/plain/checks/*/dfxtp_1.offgrid.json build/checks/*/dlclkp_1.offgrid.json --run "$(RUN)" \
		--out build/reports/offgrid.md
	cat build/reports/offgrid.md
	$(STEP) pending $(BIN)/python -m covet.pending signoff/pending
	$(BIN)/python -m covet.report ci-time --run "$(RUN)" --library signoff/library.toml --out build/reports/ci_time.md
	cat build/reports/ci_time.md

sample: install
	rm -rf build/cache build/runs build/results build/lib
	$(BIN)/covet constrain $(SAMPLE) --jobs $(JOBS)
	$(BIN)/covet sheet --cells dfxtp_1 --out build/
	$(BIN)/covet constrain $(GATE) --jobs $(JOBS)
	$(BIN)/covet sheet --cells dlclkp_1 --out build/

plain: install
	rm -rf build/plain
	$(BIN)/covet constrain $(PLAIN) --jobs $(JOBS) --netlist plain
	$(BIN)/covet sheet --cells dfxtp_1 --netlist plain --out build/plain/

# CI checks the direct items at the kit's own index values (--kit-points) and every centre of the
# grown grid off it; the release run checks every point
check: install
	$(BIN)/covet check $(SAMPLE) --jobs $(JOBS) --direct --kit-points --reference --offgrid
	$(BIN)/covet check $(PLAIN) --jobs $(JOBS) --direct --kit-points --reference --offgrid --netlist plain
	$(BIN)/covet check $(GATE) --jobs $(JOBS) --direct --kit-points --reference --offgrid

grid: install
	$(BIN)/python -m covet.grow --cells dfxtp_1 --corner tt --vdd 1.8,0.9 --temp 25 --jobs $(JOBS)
	$(BIN)/python -m covet.grow --cells dfxtp_1 --corner tt --vdd 1.8 --temp 25 --netlist plain --jobs $(JOBS)

library: install
	rm -rf build/cache build/runs build/results build/lib
	$(BIN)/python -m covet.release --jobs $(JOBS) $(if $(CORNERS),--corners $(CORNERS))

clean:
	rm -rf build
