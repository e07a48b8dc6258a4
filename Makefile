PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CELLS := erbank__lat1_1 erbank__lat4_1 erbank__rfbit_1 erbank__rfbit2r_1 erbank__cambit_1 erbank__wwldrv_2 erbank__wwldrv_4 erbank__rdsel4_1
CORNERS := tt_025C_0v50 ss_025C_0v50
CONFIG := signoff/erbank.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/erbank__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=doc/cells/%.rst)
VALUES := build/signoff/erbank/spec/values.csv
LAYOUT_SOURCES := erbank/frame.py $(wildcard erbank/layout/*.py)
CHARACTERISER := $(wildcard erbank/characterise/*.py)

PLATFORM := $(FLOW_HOME)/platforms/sky130hd
HD_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
BLOCK := build/blocks/allcells

.PHONY: all cells lib verilog blocks views signoff datasheets test check clean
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
$(LIB) &: $(CELLS:%=build/extracted/%.spice) $(CHARACTERISER) erbank/frame.py $(CONFIG)
	$(PYTHON) -m erbank.characterise --config $(CONFIG) $(CORNERS:%=--corner %) --out 'build/lib/erbank__{corner}.lib' $(CELLS)

verilog: $(VERILOG)

build/verilog/%.v: cells/%.v $(LIB) erbank/verilog.py
	$(PYTHON) -m erbank.verilog cells/$*.v build/lib/erbank__tt_025C_0v50.lib $@

blocks: $(BLOCK)/allcells.gds

blocks/allcells/allcells.v: erbank/blocks.py
	$(PYTHON) -m erbank.blocks write allcells $@

# placement and routing on two threads; the log stays in the block's folder
$(BLOCK)/allcells.odb $(BLOCK)/allcells.def &: blocks/allcells/allcells.v blocks/pnr.tcl $(CELLS:%=lef/%.lef) lib/erbank__tt_025C_0v50.lib
	mkdir -p $(BLOCK)
	BLOCK=allcells NETLIST=$< RESULTS=$(BLOCK) ERBANK_LEF="$(CELLS:%=lef/%.lef)" ERBANK_LIB=lib/erbank__tt_025C_0v50.lib \
		openroad -exit -no_init blocks/pnr.tcl > $(BLOCK)/openroad.log 2>&1 || { tail -n 30 $(BLOCK)/openroad.log; exit 1; }

$(BLOCK)/klayout.lyt: $(PLATFORM)/sky130hd.lyt $(CELLS:%=lef/%.lef)
	mkdir -p $(BLOCK)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $< --output $@ --reference-dir $(BLOCK) \
		--lef-files $(PLATFORM)/lef/sky130_fd_sc_hd.tlef $(PLATFORM)/lef/sky130_fd_sc_hd_merged.lef $(CELLS:%=lef/%.lef)

# def2stream.py writes the GDS before it counts missing cells
$(BLOCK)/allcells.gds: $(BLOCK)/allcells.def $(BLOCK)/klayout.lyt $(GDS) $(HD_GDS)
	klayout -zz -rd design_name=allcells -rd in_def=$< -rd in_files="$(HD_GDS) $(GDS)" -rd seal_file= \
		-rd out_file=$@ -rd tech_file=$(BLOCK)/klayout.lyt -rd layer_map= -r $(FLOW_HOME)/util/def2stream.py \
		|| { rm -f $@; exit 1; }

# copies the freshly built views over the committed ones
views: cells lib verilog
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

signoff: cells lib verilog blocks
	signoff run $(CONFIG)

# from the committed Liberty and the margins of the last sign-off run, which make signoff leaves
datasheets: $(DATASHEETS)

doc/cells/%.rst: $(CORNERS:%=lib/erbank__%.lib) $(VALUES) runs/word_skew.csv erbank/datasheet.py
	$(PYTHON) -m erbank.datasheet $* --liberty $(CORNERS:%=lib/erbank__%.lib) --values $(VALUES) --out $@

test:
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf build
