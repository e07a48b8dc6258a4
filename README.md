# Erbank

Erbank is a library of low-voltage register-file, latch-array and CAM standard cells for SKY130. The cells are drawn in the sky130_fd_sc_hd frame, so they are placed in ordinary hd rows beside the kit's own cells and tapped by sky130_fd_sc_hd__tapvpwrvgnd_1. Every cell uses nfet_01v8_lvt and pfet_01v8 at L = 0.15 um, and the library is characterised at 0.5 V and 25 C at the tt and ss corners.

| Cell | Function |
|---|---|
| lat1_1 | positive-level latch, Q follows D while GATE is high |
| lat4_1 | four latches sharing one gate buffer |
| rfbit_1 | 1W1R register-file bit, with a tri-state read onto a shared bitline |
| rfbit2r_1 | 1W2R register-file bit |
| cambit_1 | latch with an XNOR compare and a static match output |
| lat4_2 | lat4_1 with double-strength outputs and gate buffer |
| rdsel4_1 | read select for four words |
| wwldrv_2, wwldrv_4 | write wordline drivers |
| camand4_1 | AND of four match lines |

Cell names carry the prefix erbank__ in every view. lat1_1, lat4_1, rfbit_1, rfbit2r_1 and cambit_1 are drawn and characterised, wwldrv_2 and wwldrv_4 are drawn but not characterised yet, and signoff/pending lists every cell and view that is not built yet and every figure that is not met. doc/manual.rst describes the frame and the cells, and doc/cells/ holds a datasheet for each built cell.

## Building and testing

On a fresh machine, from the repository root:

| Command | Action |
|---|---|
| `make` | builds every cell (layout, LEF, extraction, Liberty and Verilog) and blocks/allcells, and signs the library off with `signoff run signoff/erbank.toml` |
| `make blocks` | places and routes blocks/allcells with OpenROAD (blocks/pnr.tcl) and streams its GDS, in build/blocks/allcells/ |
| `make check` | the same sign-off, then every pytest test in tests/ |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed views |
| `make datasheets` | writes doc/cells/ from the committed Liberty and the margins of the last `make signoff` |

`make check` is the test command. The CI script .ci/run installs what the build uses (missing apt packages, and a Python venv in .venv with `pip install -e ".[test]"`) and then runs `make check` as its separate targets, in order `make cells`, `lib`, `verilog`, `signoff` and `test`. It fails when any step fails, prints signoff/pending at the end, and writes each step's seconds and ngspice runs to runs/ci.csv.

The tool `signoff` must be installed on the machine (`signoff help` describes it). So must Magic, Netgen, ngspice, KLayout, OpenSTA, Yosys, OpenROAD and Icarus Verilog, with the sky130A PDK under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME, whose sky130hd platform and def2stream.py `make blocks` uses. None of these comes from apt, and .ci/run stops with an error when one is missing. The Python package needs Python 3.11 or later, gdstk and numpy.

## Sign-off

`signoff run signoff/erbank.toml` judges the library that was just built, with the specification's limits in signoff/erbank.limits.toml (an unchanged copy of the locked file). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason. That list also names, under the project's own keys, every cell, view, bench, fault, block and make target of the specification that is not built yet, so it is empty only when the library is complete.

## Layout path

The layouts are plain gdstk Python (erbank/layout/). They are not PDKMaster cells made by c4m-flexcell's factory on c4m-pdk-sky130, which the specification asks for first, because flexcell's cell frame differs from the hd frame in the points below. The specification names plain gdstk as the path for that case.

| Frame item | hd frame, as Erbank draws it | flexcell, as read |
|---|---|---|
| cell height | 2.72 um | 5.60 um in c4m-pdk-sky130's canvas |
| horizontal grid | 0.46 um unithd site | 0.76 um |
| VPWR and VGND rails | 0.48 um of met1 over li1 | 0.95 um on the canvas's metal1, the layer on top of the first contact |
| signal pins | li1 | the canvas's metal1, with routing from metal2 up |
| taps | none, rows use tapvpwrvgnd_1 | a VSS tap and a VDD tap, drawn inside the cell by ActiveColumnsCell |
| implants | nsdm and psdm as the kit's cells draw them, an lvtn island over the n devices and an hvtp band along the top | one implant per device type, taken from the two transistors, with the p implant drawn from the well edge up |
| areaid.sc | over every cell | not set in the sky130 canvas, whose optional layer over the whole cell (inside) is left unset |
| devices | nfet_01v8_lvt and pfet_01v8, W at least 0.42 um | nfet_01v8 and pfet_01v8, W at least 0.84 um |

The flexcell column comes from these sources, read through a documentation and source search. The packages were not installed or run for this comparison.

- c4m-flexcell, package page "c4m flexcell". It describes a PDKMaster-based scalable standard-cell library and gives no cell height, grid, rail, implant or threshold figures. Its release notes for 0.4.1 say that the new ActiveColumnsCell derives dimensions from the design rules in place of lambda rules, and that this should allow lower cells.
- c4m-pdk-sky130, package page "c4m pdk sky130". It calls the PDK basically undocumented. Its release notes for 0.2.4 add a scaled-down standard-cell library whose dimensions are not based on lambda rules, and a 5 V library.
- The source of c4m-flexcell's StdCellCanvas (canvas module). The canvas takes one nmos and one pmos for every cell, with the cell height, horizontal grid, rail widths and well edge height as parameters. Its metal1 is the top layer of the first contact, pins use it, and routing starts on metal2. No canvas parameter sets the rail layer or leaves the taps out.
- The source of c4m-pdk-sky130's standard-cell module, which builds the canvas above (nfet_01v8 and pfet_01v8 at W 0.84 um, height 5.60 um, grid 0.76 um, rails 0.95 um, well edge 2.7 um).
- A comparison of the c4m-flexcell 0.4.0.dev3 and 0.4.0.dev9 sources, whose ActiveColumnsCell draws the VSS and VDD taps inside each cell and the p implant from the well edge height up.

The search did not give the version of the two source modules, nor c4m-pdk-sky130's technology module. What was read therefore does not show whether the canvas's metal1 is li1 or met1 in c4m-pdk-sky130. Nothing read mentions lvtn, hvtp, or lvt or hvt cells. The Erbank architecture (Frame) records a trial of c4m-flexcell 0.4.7 on c4m-pdk-sky130 0.2.7 at 2.72 um: the rails were drawn on li1 inside the cell with no met1 rail, the transistors landed on the taps, nsdm and psdm met at the well edge, and the inverter, NAND2 and latch each failed the kit's DRC. That trial was not repeated for this README.

## Packages

Of the packages that the specification names, only gdstk is used. PDKMaster, c4m-pdk-sky130 and c4m-flexcell are listed as served by the Python package index (pdkmaster 0.12.1, c4m-pdk-sky130 0.2.7 and c4m-flexcell 0.4.7), and are not used, for the reasons above. pyproject.toml names gdstk and numpy, with pytest for the tests.

## Repository

| Path | Contents |
|---|---|
| erbank/ | the Python package: frame, layout generators, LEF writer, characteriser, Verilog writer, margin benches, supply search and datasheets |
| cells/ | hand-written CDL |
| lef/, lib/, verilog/ | generated views, committed |
| blocks/ | the OpenROAD script pnr.tcl, and each block's structural Verilog, written by erbank/blocks.py (blocks/allcells/) |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | pytest, with tests/cases for inputs written here, tests/fixtures for files from elsewhere and tests/faults for the planted patches |
| doc/ | the library manual, doc/design_review.rst and the datasheets in doc/cells/ |
| runs/ | short reports of the runs that the documents quote |
| .ci/run | the CI script |
| build/ | everything that the build writes, never committed |

Parts of this layout that are not built yet stand in signoff/pending.
