# on12 library views and sign-off
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELLS := $(sort $(notdir $(wildcard cells/on12_*)))
GDS := $(CELLS:%=build/gds/%.gds)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := rules/on12.toml rowguard/rules.py $(wildcard pcells/*.py)

.PHONY: all gds lef verilog views qa signoff test clean

all: gds lef verilog

# one Python for the project, with klayout from the system where it has one
$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet pytest==8.3.4
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet klayout==0.30.12

gds: $(GDS)

build/gds/%.gds: cells/%/layout.py cells/%/card.toml $(SOURCES) | $(PYTHON)
	$(RUN) $< $@

lef: build/lef/on12.lef

build/lef/on12.lef: lef/write_lef.py $(GDS) $(CELLS:%=cells/%/card.toml) | $(PYTHON)
	$(RUN) lef/write_lef.py --out $@ $(GDS)

verilog: $(VERILOG)

build/verilog/%.v: verilog/write_verilog.py cells/%/card.toml | $(PYTHON)
	$(RUN) verilog/write_verilog.py --out build/verilog cells/$*/card.toml

# refresh the committed copies after a change
views: lef verilog
	cp build/lef/on12.lef lef/on12.lef
	cp $(VERILOG) verilog/

# rowguard on every cell, its LEF, and a tap block at exactly the latch-up distance
qa: all build/qa/tap_reach.gds
	$(RUN) -m rowguard check --rules rules/on12.toml --gds $(GDS) --lef build/lef/on12.lef \
		--block build/qa/tap_reach.gds --json build/qa/rowguard.json

build/qa/tap_reach.gds: tests/cases/wells/tap_reach.py build/gds/on12_tap_1.gds build/gds/on12_inv_1.gds $(wildcard rowguard/*.py)
	$(RUN) $< rules/on12.toml build/gds/on12_tap_1.gds build/gds/on12_inv_1.gds $@

signoff: all
	signoff run signoff/on12.toml

test: | $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build/gds build/lef build/verilog build/qa
