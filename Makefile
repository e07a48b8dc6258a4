PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CELLS := erbank__lat1_1 erbank__lat4_1 erbank__rfbit_1 erbank__rfbit2r_1 erbank__cambit_1
# the cells that the characteriser describes; the others stand in signoff/pending
CHARACTERISED := erbank__lat1_1 erbank__lat4_1 erbank__rfbit_1 erbank__rfbit2r_1
CORNERS := tt_025C_0v50 ss_025C_0v50
CONFIG := signoff/erbank.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/erbank__%.lib)
VERILOG := $(CHARACTERISED:%=build/verilog/%.v)
DATASHEETS := $(CHARACTERISED:%=doc/cells/%.rst)
VALUES := build/signoff/erbank/spec/values.csv
LAYOUT_SOURCES := erbank/frame.py $(wildcard erbank/layout/*.py)
CHARACTERISER := $(wildcard erbank/characterise/*.py)

.PHONY: all cells lib verilog views signoff datasheets test check clean
all: signoff

cells: $(GDS) $(LEF) $(EXTRACTED)

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m erbank.layout $* build/gds

build/lef/%.lef: build/gds/%.gds erbank/lef.py erbank/frame.py
	$(PYTHON) -m erbank.lef $< $@

build/extracted/%.spice: build/gds/%.gds cells/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

lib: $(LIB)

# one ngspice process for each cell and corner, so both corners are made together
$(LIB) &: $(CHARACTERISED:%=build/extracted/%.spice) $(CHARACTERISER) erbank/frame.py $(CONFIG)
	$(PYTHON) -m erbank.characterise --config $(CONFIG) $(CORNERS:%=--corner %) --out 'build/lib/erbank__{corner}.lib' $(CHARACTERISED)

verilog: $(VERILOG)

build/verilog/%.v: cells/%.v $(LIB) erbank/verilog.py
	$(PYTHON) -m erbank.verilog cells/$*.v build/lib/erbank__tt_025C_0v50.lib $@

# copies the freshly built views over the committed ones
views: cells lib verilog
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

signoff: cells lib verilog
	signoff run $(CONFIG)

# from the committed Liberty and the margins of the last sign-off run, which make signoff leaves
datasheets: $(DATASHEETS)

doc/cells/%.rst: $(CORNERS:%=lib/erbank__%.lib) $(VALUES) runs/wwl_skew.csv erbank/datasheet.py
	$(PYTHON) -m erbank.datasheet $* --liberty $(CORNERS:%=lib/erbank__%.lib) --values $(VALUES) --out $@

test:
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf build
