# Bitline capacitance of the register-file bits

Each read port of erbank__rfbit_1 and erbank__rfbit2r_1 drives a bitline shared by sixteen words. The bitline bench (bitline_CELL) places sixteen extracted bits on 43.52 um of met2, 0.14 um wide and cut into fifteen pi sections, with the kit's sky130_fd_sc_hd__inv_1 as the receiver at the far end from the bit that is read. This check works out the capacitance of that bitline by hand and compares it with the charge that the bench's own netlist draws, as finding R3 of the design review asks.

## Hand calculation

Each bit puts two diffusions on its bitline: the drain that the two n enable fingers share and the drain that the two p enable fingers share, each split by the extractor into two halves of 0.0588 um2 and 0.70 um. Their junctions use the bin of each model that holds W = 0.42 um and L = 0.15 um in the kit's combined models at tt. The bottom (cjs), isolation-edge (cjsws) and gate-edge (cjswgs) capacitances, each with its own pb and mj, are averaged over a reverse bias from 0 to 0.5 V. Because the models use permod = 1, the isolation edge is the extracted perimeter less the effective gate width. Each enable device also adds its gate overlap, (cgdo + cf) times the effective width, as BSIM4 adds the fringe, plus the bias-dependent cgdl term averaged over the same swing. Their gates are static while the bitline moves.

The extracted capacitors between the bitline and the other nets of each cell are added as they stand. The met2 line takes its figures from the nominal extract style of the kit's Magic technology file for sky130A (libs.tech/magic/sky130A.tech): a sheet resistance of 125 mohm, an area capacitance of 17.5 aF/um2 and a fringe capacitance of 37.76 aF/um, which give 0.893 ohm and 77.97 aF per um at the 0.14 um of rule met2.1. The receiver's gate is taken at its full oxide capacitance over the effective gate area, which is the most that a gate below threshold can show, plus its overlap to the rails and twice its overlap to the output, since the output swings the other way by the full supply. The temperature scaling of the junctions from the models' 30 C to 25 C (about 0.4 %) is left out.

## Simulation

The script builds the bench's array with every read enable off, bit 0 holding a 1 and the others a 0. The line is held through the bench's preset switch by a source that ramps from 0 to 0.5 V in 100 us and back after a 10 us rest, and ngspice 45 integrates the source current in batch mode (combined models at tt, 25 C, the simulator options of the sign-off configuration). The charge on the way down is subtracted from the charge on the way up, which cancels any leakage that depends only on the bitline voltage, and the difference over twice the swing is the mean capacitance over the swing. The ramps are slow enough for the receiver's output to follow them.

## Result

    .venv/bin/python runs/bitline_check.py

The netlists are the ones in build/extracted that `signoff extract` wrote. The script's three ngspice runs took 6, 8 and 7 s, and it printed PASS, which needs the two figures within 25 % of the simulated one.

| Term (fF) | rfbit_1, RBL | rfbit2r_1, RBL0 | rfbit2r_1, RBL1 |
|---|---|---|---|
| drain junctions, 16 bits | 8.967 | 8.967 | 8.967 |
| gate overlaps, 16 bits | 3.945 | 3.945 | 3.945 |
| cell wiring, 16 bits | 6.054 | 6.033 | 6.030 |
| met2 line | 3.393 | 3.393 | 3.393 |
| receiver gate | 2.688 | 2.688 | 2.688 |
| by hand | 25.05 | 25.03 | 25.02 |
| simulated | 24.08 | 24.06 | 24.06 |
| hand over simulated | 1.040 | 1.040 | 1.040 |

The hand figure lies 4 % above the simulated one on every bitline. The receiver's gate is the one term taken at a bound, and the gap of 1.0 fF is smaller than that term. A factor of 2 in the total, either way, falls far outside the 25 % band. The simulated 24.1 fF lies 2.1 fF above the 18 to 22 fF of the plan's estimate. The second p finger of each read port added 2.8 fF to the 21.3 fF of the single finger, in its share of the drain, the overlap of its enable gate and a wider RBL strip, which steps around the RWL contact.
