# Runs

runs/ holds short reports of the runs that the documents quote, and each report names the command that made it. runs/ci.csv is written by .ci/run, which gives every step of its last run (install, cells, lib, verilog, signoff and pytest) a row with the seconds taken and the count of ngspice runs. The two-core figures that the documents quote come from `taskset -c 0,1 bash .ci/run`.

runs/energy_check.md compares the supply energy of erbank__lat1_1 over GATE and D cycles with the sum that a power tool takes from the typical Liberty.

runs/liberty_cost.md gives the processes, runs and processor seconds of the Liberty step for each cell and corner, before and after the characteriser loaded the models once a cell, with a projection for the ten cells.

runs/key_energy_check.md compares the supply energy of each key edge of erbank__cambit_1, with MATCH standing and moving, with the sum that a power tool takes from the Liberty.

runs/snm_check.md compares the hold noise margin of erbank__lat1_1 from the butterfly of the hold bench with the margin found by noise sources in the closed loop.

runs/bitline_check.md compares the capacitance of a sixteen-word bitline of rfbit_1 and rfbit2r_1 in the bitline bench with a hand calculation.

runs/word_skew.md measures the skew of each complementary word-line pair of wwldrv_2, wwldrv_4 and rdsel4_1 on a 32-bit word of rfbit_1, and compares the skew of rdsel4_1 with a hand calculation. runs/word_skew.csv holds its figures, which the datasheets quote.

runs/hold_check.md compares the hold of D of rfbit_1 behind wwldrv_4 with the Liberty's hold of D against WWL_N.

runs/disable_check.md compares the three-state disable arcs of rfbit_1's Liberty with a separate simulation of the read driver letting go of a held bitline.

runs/noise_check.md compares the unity-gain points and noise margins of the gates' noise bench with a separate deck that finds them with ngspice's measures.
