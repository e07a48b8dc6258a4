# Disable arcs of erbank__rfbit_1 against a second simulation

erbank__rfbit_1 drives its bitline RBL through a tri-state inverter while RWL is high and RWL_N low. Its Liberty gives RBL a three_state_disable arc from RWL (negative_unate) and one from RWL_N (positive_unate), with cell_rise for 0 to Z (stored 0, the n stack pulling RBL down) and cell_fall for 1 to Z (stored 1). Sign-off does not re-simulate these arcs, so this check compares their centre entries with a simulation that does not use the characteriser's benches, sequences or measurement code.

The disable delay is the time from the closing edge's 50 % point to the last time that the magnitude of the driver's current into the held output is above 20 % of its value at the start of the closing edge. The fall time runs from the last time above 80 % to the last time above 20 %. Most delays are negative, because the subthreshold current of the enable devices falls by about half for every 60 to 80 mV of enable swing, so the driver lets go before the enable reaches mid-supply. The output is held, so its load has no effect, and every load column of a disable table holds the same value.

## Method

The script writes one ngspice deck for each corner (tt and ss) and stored level, and runs them in batch mode, two at a time with one thread each. Each deck uses the extracted netlist, the kit's combined models (`.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"` at tt or ss), 25 C, 0.5 V on VPWR and VPB, and `.option klu gmin=1e-18 method=gear`. RBL is tied to an ideal 0.25 V source, where the characteriser uses a 1 kohm switch to a 0.25 V source, and the current through that source is the driver's current.

D starts at the other level with WWL high and WWL_N low, moves to the level to be stored, and then the write port closes. RWL and RWL_N then open and later close the read port together, as straight ramps whose 20 % to 80 % time is the Liberty's centre slew (the middle entry of index_1 of the delay template). The write edges use the template's smallest slew. Every hold is counted in full ramps of the centre slew: 12 after each write edge and before the port opens, 24 with the port open and 12 after it closes. The largest time step is 1/400 of that ramp.

Each run is checked before it is measured. The current must flow into the source for a stored 1 and out of it for a stored 0, so that the 1 to Z figure can only come from the stored-1 run. With the read port shut it must be below 1 % of the current with the port open, it must vary by less than 1 % over the last quarter of the open time, and it must end below 2 %.

A figure passes when it lies within 10 % of the larger of the two magnitudes plus 1/50 of the centre slew. A factor of 2 is therefore caught for any figure larger in magnitude than 1/20 of the slew (7.1 ns at tt, 26.9 ns at ss). The delay and the fall time of both groups, from RWL and from RWL_N, are compared with cell_rise, cell_fall, rise_transition and fall_transition. The script also fails unless, at one corner at least, the simulated delays would miss the Liberty's with cell_rise and cell_fall swapped. The script stops with status 2 and a message when a Liberty, cell, pin, timing group, table or template is missing or garbled, when ngspice fails or is missing, or when a run fails one of the checks above, and with status 1 when a figure misses or no corner tells the two edges apart.

## Result

    .venv/bin/python runs/disable_check.py

The Liberty files are the committed ones in lib/, written for the read ports with two p fingers, and the netlist is the one in build/extracted. The four ngspice runs took 8 to 11 s each and 22 s in all, and the script printed PASS. The groups from RWL and from RWL_N hold the same figures, so only RWL is shown.

| Corner | Slew (ns) | Edge | Liberty delay (ns) | Simulated delay (ns) | Tolerance (ns) | Liberty transition (ns) | Simulated fall time (ns) | Tolerance (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 96.07 | 0 to Z (cell_rise) | -47.418 | -47.468 | 6.668 | 26.481 | 26.430 | 4.570 |
| tt | 96.07 | 1 to Z (cell_fall) | -34.297 | -34.315 | 5.353 | 38.626 | 38.597 | 5.784 |
| ss | 408.2 | 0 to Z (cell_rise) | -205.290 | -205.466 | 28.711 | 109.770 | 109.456 | 19.141 |
| ss | 408.2 | 1 to Z (cell_fall) | -156.670 | -156.817 | 23.846 | 152.160 | 152.080 | 23.380 |

The two edges' delays differ by 13.1 ns at tt and 48.6 ns at ss in the Liberty, more than the tolerance at both corners, so a swap of cell_rise and cell_fall is caught at both. The largest difference is 0.3 ns, in the ss transition of a 0 to Z.
