# Skew of WWL_N behind WWL on a 32-bit word

erbank__rfbit_1 is written while WWL is high and WWL_N is low. In a register file the word-line driver wwldrv_4 drives WWL and WWL_N of a 32-bit word, and WWL_N is made from WWL by an inverter, so it lags WWL. wwldrv_4 is not drawn yet, so runs/wwl_skew.py builds a stand-in for it and measures the skew into 32 extracted bits, as finding R9 of the design review asks.

## Circuit

| Part | Netlist |
|---|---|
| Stage A | Four parallel fingers of sky130_fd_pr__nfet_01v8_lvt and four of sky130_fd_pr__pfet_01v8, W = 0.42 um and L = 0.15 um each. It makes WWL at the near end from a source with 100 ns (20 % to 80 %) edges. |
| Stage B | The twin of stage A, which makes WWL_N at the near end from WWL there. |
| Finger diffusions | ad = as = 0.0588 um2 and pd = ps = 0.70 um, which the extractor gives a diffusion that two fingers of the bit share. |
| Word lines | WWL and WWL_N, each 161.92 um of met1 (32 bits of 11 sites of 0.46 um), 0.14 um wide, in 31 pi sections. Bit k sits at tap k and the driver at tap 0. |
| Bits | 32 instances of the extracted erbank__rfbit_1 (build/extracted), with D and RWL low, RWL_N high and 1 fF on each RBL. |

The met1 figures come from the kit's Magic technology file for sky130A. Its drc section sets the least width of 0.14 um (met1.1), and the nominal style of its extract section gives metal1 a sheet resistance of 125 mohm, an area capacitance of 25.78 aF/um2 and a fringe capacitance of 40.57 aF/um. At 0.14 um that is 0.893 ohm and 84.75 aF per um, so each line has 144.6 ohm and 13.72 fF.

The deck loads the kit's combined models (`.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt` or `ss`) with `.option klu gmin=1e-18 method=gear` and `.temp 25` at a 0.5 V supply, and ngspice 45 runs it in pipe mode with one thread. The run starts at the operating point with WWL high, which writes every bit with D low. WWL then falls and later rises, each edge in a window of 2 us at tt and 8 us at ss, with the largest time step at 1/800 of the window. The skew of an edge is WWL_N's 50 % crossing less WWL's 50 % crossing at the same tap. Each wave must cross exactly once in its window and end within 2 % of its rail. The slews (20 % to 80 %) are taken at bit 31.

## Results

    .venv/bin/python runs/wwl_skew.py

The script runs the two corners as two ngspice processes, took 21 s on this machine, on the extracted cell with two read p fingers, and printed PASS. It writes runs/wwl_skew.csv with the skew at bit 31 and the slews there. The run with `--steps 3200` moved no skew by more than 0.1 ns.

| Corner | WWL edge | Skew at bit 31 (ns) | Skew at bit 0 (ns) | WWL slew (ns) | WWL_N slew (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | rise | 273.9 | 273.9 | 217.4 | 131.7 |
| tt_025C_0v50 | fall | 268.8 | 268.8 | 98.8 | 266.0 |
| ss_025C_0v50 | rise | 1127.9 | 1127.9 | 694.3 | 750.5 |
| ss_025C_0v50 | fall | 1117.4 | 1117.4 | 612.4 | 858.5 |

The skew at bit 31 is the figure of the word, 1.13 us at ss for a rising WWL and 1.12 us for a falling one. That is about twice the 0.57 us that finding R9 estimated. The skews at the two ends of the word agree to 0.1 ns, because the RC of the met1 line (about 8 ps) is negligible against the driver's output resistance at 0.5 V.

## Hand calculation

The WWL_N net is loaded by the gates of the 32 bits, the drains of stage B and the met1 line. The load of one bit is the charge that a source draws as it ramps the bit's WWL_N from 0 to 0.5 V in 100 us and back, with WWL and D held low. The charge on the way down is subtracted from the charge on the way up, so that leakage drops out. Stage B's eight fingers are measured the same way with their gates off. The on current is that of one finger at 0.5 V on its gate and drain, from ngspice's operating point at the same corner, times four. As WWL falls, WWL_N rises through the p fingers of stage B, and as WWL rises it falls through the n fingers.

C V / 2 I alone comes to 27 % to 65 % of the simulated skew. At 0.5 V stage B's devices work near or below threshold, so they conduct little until WWL has nearly finished its edge. The hand figure therefore adds the half of WWL's edge that follows its middle, with WWL taken as a straight ramp of its measured slew (slew / 0.6 / 2). The check passes when that figure lies within 25 % of the simulated skew at bit 31, which a factor of 2 either way does not.

| Corner | WWL edge | 32 bits (fF) | Stage B drains (fF) | met1 (fF) | WWL_N (fF) | One finger (nA) | C V / 2 I (ns) | With WWL's edge (ns) | Simulated (ns) | Hand / simulated |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | rise | 39.66 | 1.62 | 13.72 | 55.00 | 47.29 | 72.7 | 253.8 | 273.9 | 0.927 |
| tt_025C_0v50 | fall | 39.66 | 1.62 | 13.72 | 55.00 | 19.80 | 173.6 | 255.9 | 268.8 | 0.952 |
| ss_025C_0v50 | rise | 38.09 | 1.71 | 13.72 | 53.53 | 7.58 | 441.6 | 1020.2 | 1127.9 | 0.904 |
| ss_025C_0v50 | fall | 38.09 | 1.71 | 13.72 | 53.53 | 5.73 | 583.7 | 1094.1 | 1117.4 | 0.979 |

The hand figure lies 2 % to 10 % below the simulated skew. At tt an n finger carries 2.4 times the current of a p finger, so a hand figure that took the device of the other edge would come to 0.58 (WWL falling) or 1.30 (WWL rising) of the simulated skew and fail. At ss the two currents lie within 35 % of each other, so only the tt rows can tell a swapped edge apart.
