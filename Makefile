# on12 library views and sign-off
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELLS := $(sort $(notdir $(wildcard cells/on12_*)))
# every drawn cell has GDS, LEF and QA; only those that sign-off lists are characterised and modelled
LIBRARY := $(sort $(shell sed -n 's/^cells = \[\(.*\)\]$$/\1/p' signoff/on12.toml | tr -d '",'))
GDS := $(CELLS:%=build/gds/%.gds)
VERILOG := $(LIBRARY:%=build/verilog/%.v)
SOURCES := rules/on12.toml rowguard/rules.py $(wildcard pcells/*.py)
# cells with an output are characterised; taps and fills only take area in the Liberty
LOGIC := $(sort $(notdir $(patsubst %/card.toml,%,$(shell grep -l '^direction = "output"' $(LIBRARY:%=cells/%/card.toml)))))
CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/on12.limits.toml)
LIBS := $(CORNERS:%=build/lib/on12_%.lib)
GDI_VALUES := build/signoff/on12.sim.gdi/spec/values.csv build/signoff/on12.sim.gdi_swing/spec/values.csv
GDI_HOLD := build/gdi_hold/hold.csv
TYPICAL := build/lib/on12_tt_025C_0v50.lib
MATPLOTLIB := matplotlib==3.9.2
XDIST := pytest-xdist==3.6.1
# pytest's workers, one per core that this run may use
JOBS := $(shell nproc)
DEVICE_SOURCES := benches/devices/table.py benches/devices/devices.toml $(wildcard characterize/*.py) \
	characterize/settings.toml rules/on12.toml signoff/on12.toml signoff/on12.limits.toml

.PHONY: all gds lef extract lib verilog views qa decks devices devices-doc inverters supply kit fo4-supply datasheet \
	datasheet-doc mux-sizing signoff test clean
.DELETE_ON_ERROR:

all: gds lef lib verilog

# one Python for the project, with klayout from the system where it has one
$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet pytest==8.3.4 $(XDIST) liberty-parser==0.0.29 $(MATPLOTLIB)
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet klayout==0.30.12

gds: $(GDS)

build/gds/%.gds: cells/%/layout.py cells/%/card.toml $(SOURCES) | $(PYTHON)
	$(RUN) $< $@

lef: build/lef/on12.lef

build/lef/on12.lef: lef/write_lef.py $(GDS) $(CELLS:%=cells/%/card.toml) | $(PYTHON)
	$(RUN) lef/write_lef.py --out $@ $(GDS)

# the netlists that signoff simulates, so the tables are taken on the same one
extract: $(LOGIC:%=build/extracted/%.spice)

.SECONDEXPANSION:
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/on12.toml
	signoff extract signoff/on12.toml $*

# every corner in one run of the characteriser, which writes the cards' pilot windows too
lib: build/lib/characterized

build/lib/characterized: $(LOGIC:%=build/extracted/%.spice) $(LIBRARY:%=cells/%/card.toml) build/lef/on12.lef \
		$(wildcard characterize/*.py) characterize/settings.toml signoff/on12.limits.toml signoff/pending | $(PYTHON)
	rm -rf build/characterize
	$(RUN) -m characterize --settings characterize/settings.toml --cards cells --netlists build/extracted \
		--lef build/lef/on12.lef --cells $(LIBRARY) --out build/lib --cards-out build/cards \
		--runs build/characterize --pending signoff/pending
	touch $@

$(LIBS): build/lib/characterized

verilog: $(VERILOG)

build/verilog/%.v: verilog/write_verilog.py cells/%/card.toml $(TYPICAL) | $(PYTHON)
	$(RUN) verilog/write_verilog.py --out build/verilog --liberty $(TYPICAL) cells/$*/card.toml

# refresh the committed copies after a change; a card is copied only when its windows moved
views: lef lib verilog inverters datasheet-doc
	cp build/lef/on12.lef lef/on12.lef
	cp build/inverters/candidates.rst doc/inverter_candidates.rst
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	for cell in $(LOGIC); do cmp -s build/cards/$$cell/card.toml cells/$$cell/card.toml || \
		cp build/cards/$$cell/card.toml cells/$$cell/card.toml; done

# lowest working supply of every logic cell at every corner, and on12_inv_1's transfer curve beside it
supply: build/supply/lowest.toml

build/supply/lowest.toml: build/lib/characterized $(wildcard characterize/*.py) characterize/settings.toml | $(PYTHON)
	rm -rf build/supply
	$(RUN) -m characterize.supply --settings characterize/settings.toml --cards build/cards --netlists build/extracted \
		--cells $(LOGIC) --transfer on12_inv_1 --out build/supply

# the datasheet's tables from the Liberty, the supply search and the kit comparison, copied into doc/datasheet.rst
# by datasheet-doc
datasheet: build/datasheet/tables.rst

build/datasheet/tables.rst: build/lib/characterized build/supply/lowest.toml build/kit/comparison.rst characterize/datasheet.py \
		characterize/rst.py $(CELLS:%=cells/%/card.toml) $(GDI_VALUES) $(GDI_HOLD) | $(PYTHON)
	$(RUN) -m characterize.datasheet --settings characterize/settings.toml --cards cells --liberty build/lib \
		--supply build/supply/lowest.toml --kit build/kit/comparison.rst --cells $(LOGIC) --values $(GDI_VALUES) \
		--hold $(GDI_HOLD) --out $@

# on12_gdimux2_1's inner node and DC margins on its extracted netlist at every corner, by signoff sim
gdi-figures: $(GDI_VALUES)

build/signoff/on12.sim.%/spec/values.csv: benches/gdi/cell.py benches/gdi/study.py build/extracted/on12_gdimux2_1.spice \
		signoff/on12.toml signoff/on12.limits.toml
	signoff sim signoff/on12.toml $*

# on12_gdimux2_1's S to X fall after S was held high for a number of delays, at tt and ss
gdi-hold: $(GDI_HOLD)

$(GDI_HOLD): benches/gdi/hold.py build/extracted/on12_gdimux2_1.spice cells/on12_gdimux2_1/card.toml \
		build/lib/characterized characterize/datasheet.py characterize/liberty.py characterize/ngspice.py \
		characterize/library.py characterize/rst.py characterize/settings.toml signoff/on12.toml \
		signoff/on12.limits.toml | $(PYTHON)
	rm -rf build/gdi_hold
	$(RUN) benches/gdi/hold.py --out build/gdi_hold

datasheet-doc: build/datasheet/tables.rst
	$(RUN) -m characterize.rst $< doc/datasheet.rst

# rowguard on every cell, its LEF, and a tap block at exactly the latch-up distance
qa: gds lef build/qa/tap_reach.gds
	$(RUN) -m rowguard check --rules rules/on12.toml --gds $(GDS) --lef build/lef/on12.lef \
		--block build/qa/tap_reach.gds --json build/qa/rowguard.json

build/qa/tap_reach.gds: tests/cases/wells/tap_reach.py build/gds/on12_tap_1.gds build/gds/on12_inv_1.gds $(wildcard rowguard/*.py)
	$(RUN) $< rules/on12.toml build/gds/on12_tap_1.gds build/gds/on12_inv_1.gds $@

# the kit's decks on every judged cell and planted copy, against rowguard's verdicts;
# signoff ends FAIL here because the planted copies fail, so only its exit 2 (unreadable) stops make
PLANTED := tests/cases/planted.toml $(wildcard tests/cases/*/*.patch) tests/cases/wells/tap_reach.py \
	$(wildcard cells/*/*) $(wildcard rowguard/*.py) lef/write_lef.py tests/misses.toml signoff/decks.toml Makefile

decks: build/decks/qa_report.rst

build/decks/qa_report.rst: $(SOURCES) $(PLANTED) | qa
	$(RUN) -m rowguard.planted --cases tests/cases/planted.toml --library build/qa/rowguard.json --out build/decks
	rm -f build/signoff/decks/report.json
	signoff run signoff/decks.toml --only drc -v > build/decks/signoff.txt; test $$? -le 1
	$(RUN) -m rowguard decks --verdicts build/decks/rowguard.json --report build/signoff/decks/report.json \
		--misses tests/misses.toml --out $@

# on and off current and gate capacitance per um of each device and length, and on/off against length
devices: build/devices/table.csv build/devices/on_off_ratio.png
	@cat build/devices/table.txt

build/devices/table.csv: $(DEVICE_SOURCES) | $(PYTHON)
	rm -rf build/devices
	$(RUN) benches/devices/table.py --out build/devices

# a venv made before the plot was added has no matplotlib
build/devices/on_off_ratio.png: build/devices/table.csv benches/devices/plot.py benches/devices/devices.toml | $(PYTHON)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet $(MATPLOTLIB)
	$(RUN) benches/devices/plot.py build/devices/table.csv $@

# copy the tables of the last run into doc/devices.rst
devices-doc: build/devices/table.csv
	$(RUN) benches/devices/table.py --splice build/devices/tables.rst doc/devices.rst

# on12_inv_1 sizing candidates against the first drawing and the kit's inverter
inverters: build/inverters/candidates.rst

build/inverters/candidates.rst: benches/inverters/study.py benches/inverters/candidates.toml cells/on12_inv_1/layout.py \
		cells/on12_inv_1/card.toml $(SOURCES) $(wildcard characterize/*.py) characterize/settings.toml | $(PYTHON)
	rm -rf build/inverters
	$(RUN) benches/inverters/study.py

# the on12 cells against their sky130_fd_sc_hd counterparts at tt and ss
KIT_SOURCES := benches/kit/compare.py benches/kit/counterparts.toml $(wildcard characterize/*.py) \
	characterize/settings.toml signoff/on12.toml signoff/on12.limits.toml

kit: build/kit/comparison.rst

build/kit/characterized: $(KIT_SOURCES) | $(PYTHON)
	rm -rf build/kit
	$(RUN) benches/kit/compare.py characterise
	touch $@

build/kit/comparison.rst: build/kit/characterized build/lib/characterized $(LOGIC:%=build/extracted/%.spice) | $(PYTHON)
	rm -rf build/kit/runs
	$(RUN) benches/kit/compare.py compare

# FO4 delay of on12_inv_1 and the kit's inverter at tt against supply; a venv made before the plot has no matplotlib
fo4-supply: build/kit/fo4_supply.png

build/kit/fo4_supply.png: benches/kit/supply.py build/kit/characterized build/lib/characterized | $(PYTHON)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet $(MATPLOTLIB)
	rm -rf build/kit/supply
	$(RUN) benches/kit/supply.py

# on12_mux2_1 sizing candidates at the seven corners, one ngspice run per corner
mux-sizing: build/mux2/results.md

build/mux2/results.md: benches/mux2/sizing.py benches/mux2/candidates.toml characterize/ngspice.py characterize/library.py \
		characterize/settings.toml signoff/on12.toml signoff/on12.limits.toml | $(PYTHON)
	rm -rf build/mux2
	$(RUN) benches/mux2/sizing.py --out build/mux2

# on12_gdimux2_1 design study at the seven corners; gdi-study-doc copies its tables into doc/gdi_study.rst
gdi-study: build/gdi/study.rst

build/gdi/study.rst: benches/gdi/study.py benches/gdi/candidates.toml characterize/ngspice.py characterize/library.py \
		characterize/rst.py characterize/settings.toml signoff/on12.toml signoff/on12.limits.toml $(SOURCES) | $(PYTHON)
	rm -rf build/gdi
	$(RUN) benches/gdi/study.py --out build/gdi

gdi-study-doc: build/gdi/study.rst
	$(RUN) -m characterize.rst $< doc/gdi_study.rst

signoff: all decks inverters
	signoff run signoff/on12.toml

# each test file stays on one worker, so its module fixtures and scratch folders are its own;
# a venv made before the workers were added has no xdist
test: | $(PYTHON)
	$(PYTHON) -c "import xdist" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet $(XDIST)
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(JOBS) --dist loadfile tests

clean:
	rm -rf build/gds build/lef build/extracted build/lib build/cards build/characterize build/verilog build/qa build/decks \
		build/devices build/inverters build/supply build/kit build/datasheet build/mux2 build/gdi build/gdi_hold
