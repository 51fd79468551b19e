# on12 library views and sign-off
PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELLS := $(sort $(notdir $(wildcard cells/on12_*)))
GDS := $(CELLS:%=build/gds/%.gds)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := rules/on12.toml rowguard/rules.py $(wildcard pcells/*.py)

.PHONY: all gds lef verilog views signoff test clean

all: gds lef verilog

gds: $(GDS)

build/gds/%.gds: cells/%/layout.py cells/%/card.toml $(SOURCES)
	$(RUN) $< $@

lef: build/lef/on12.lef

build/lef/on12.lef: lef/write_lef.py $(GDS) $(CELLS:%=cells/%/card.toml)
	$(RUN) lef/write_lef.py --out $@ $(GDS)

verilog: $(VERILOG)

build/verilog/%.v: verilog/write_verilog.py cells/%/card.toml
	$(RUN) verilog/write_verilog.py --out build/verilog cells/$*/card.toml

# refresh the committed copies after a change
views: lef verilog
	cp build/lef/on12.lef lef/on12.lef
	cp $(VERILOG) verilog/

signoff: all
	signoff run signoff/on12.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/gds build/lef build/verilog
