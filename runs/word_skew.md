# Skew of the word-line pairs on a 32-bit word

Every word of a register file is driven through complementary pairs: WWL and WWL_N from erbank__wwldrv_2 or erbank__wwldrv_4, and RWLk and RWLk_N from erbank__rdsel4_1. In each pair the complement lags the true output. runs/word_skew.py measures that skew on the extracted drivers loaded by 32 extracted erbank__rfbit_1, as finding R9 of the design review asks, and writes the figures to runs/word_skew.csv, which the datasheets quote.

## Circuit

| Part | Netlist |
|---|---|
| wwldrv_2, wwldrv_4 | The extracted cell. nd = NAND2(SEL, WE) drives the WWL stage of K fingers and an inner inverter ndb, which drives the WWL_N stage of K fingers (K = 2 or 4). WE moves the pair while SEL is held high. |
| rdsel4_1 | The extracted cell. RWL0 comes from a NAND2 of EN and A1's literal followed by a NOR2 with A0, and RWL0_N is a two-finger inverter of RWL0. EN moves the pair while A0 and A1 are held low. The other three pairs stay low and high and carry no load. |
| Input edge | A straight ramp with the centre input slew of the driver's own Liberty (the middle point of index_1 of the template CELL_delay in lib/erbank__CORNER.lib). |
| Word lines | The true output and the complement, each 161.92 um of met1 (32 bits of 11 sites of 0.46 um), 0.14 um wide, in 31 pi sections. Bit k sits at tap k and the driver at tap 0. |
| Bits | 32 instances of the extracted erbank__rfbit_1 with D low and 1 fF on each RBL. On a write pair, RWL is low and RWL_N high. On a read pair, WWL is high and WWL_N low for the first 100 ns, which writes every bit, and then WWL is low and WWL_N high. A read pair starts with every read port open, so each RBL starts at the level that its bit drives and no edge of the pair moves a bitline. |

The met1 figures come from the kit's Magic technology file for sky130A. Its drc section sets the least width of 0.14 um (met1.1), and the nominal style of its extract section gives metal1 a sheet resistance of 125 mohm, an area capacitance of 25.78 aF/um2 and a fringe capacitance of 40.57 aF/um. At 0.14 um that is 0.893 ohm and 84.75 aF per um, so each line has 144.6 ohm and 13.72 fF.

The deck loads the kit's combined models (`.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt` or `ss`) with `.option klu gmin=1e-18 method=gear` and `.temp 25` at a 0.5 V supply, and ngspice 45 runs it in pipe mode with one thread. The run starts at the operating point with the moving input high, so the true output is high. The input then falls and later rises. Each edge has its own window of 4 us at tt or 16 us at ss plus the input's ramp, and its middle lies a tenth of the window and half the ramp into the window. The largest time step is 1/800 of 4 us or 16 us. The skew of an edge is the complement's 50 % crossing less the true output's 50 % crossing at the same tap, and an edge is named by the true output. Each wave must cross exactly once in its window and end within 2 % of its rail. The slews (20 % to 80 %) are taken at bit 31.

## Results

    .venv/bin/python runs/word_skew.py

The script runs as two ngspice processes at a time and printed PASS. It took 110 s on this machine in 8 ngspice runs, one for each driver and corner and one more for each corner of rdsel4_1's hand calculation. A run with `--steps 3200` moved no skew by more than 0.6 ns, and a run with 100 ns input edges in place of the Liberty's moved no skew by more than 0.2 ns.

| Cell | Corner | Output edge | Input slew (ns) | Skew at bit 31 (ns) | Skew at bit 0 (ns) | Output slew (ns) | Complement slew (ns) |
|---|---|---|---|---|---|---|---|
| erbank__wwldrv_2 | tt_025C_0v50 | WWL rise | 73.0 | -39.6 | -39.6 | 412.2 | 238.5 |
| erbank__wwldrv_2 | tt_025C_0v50 | WWL fall | 73.0 | 279.5 | 279.5 | 193.2 | 527.8 |
| erbank__wwldrv_2 | ss_025C_0v50 | WWL rise | 327.9 | 338.0 | 338.0 | 1332.0 | 1472.9 |
| erbank__wwldrv_2 | ss_025C_0v50 | WWL fall | 327.9 | 671.3 | 671.3 | 1170.1 | 1697.3 |
| erbank__wwldrv_4 | tt_025C_0v50 | WWL rise | 68.8 | 3.6 | 3.6 | 223.5 | 124.6 |
| erbank__wwldrv_4 | tt_025C_0v50 | WWL fall | 68.8 | 145.9 | 145.9 | 121.1 | 269.8 |
| erbank__wwldrv_4 | ss_025C_0v50 | WWL rise | 323.4 | 207.9 | 207.9 | 805.4 | 762.8 |
| erbank__wwldrv_4 | ss_025C_0v50 | WWL fall | 323.4 | 399.7 | 399.7 | 656.0 | 865.3 |
| erbank__rdsel4_1 | tt_025C_0v50 | RWL0 rise | 210.8 | 1466.9 | 1466.9 | 1733.7 | 522.7 |
| erbank__rdsel4_1 | tt_025C_0v50 | RWL0 fall | 210.8 | 664.8 | 664.8 | 443.4 | 453.2 |
| erbank__rdsel4_1 | ss_025C_0v50 | RWL0 rise | 814.2 | 5422.8 | 5422.8 | 5423.7 | 2001.3 |
| erbank__rdsel4_1 | ss_025C_0v50 | RWL0 fall | 814.2 | 3197.1 | 3197.1 | 2737.4 | 1708.8 |

The skews at the two ends of the word agree to 0.1 ns, because the RC of a met1 line (about 8 ps) is negligible against a driver's output resistance at 0.5 V.

In the write drivers WWL and WWL_N both come from nd, and WWL_N lags only by the inner inverter. The lag is largest for a falling WWL, when WWL_N rises through the p fingers, and reaches 0.40 us for wwldrv_4 and 0.67 us for wwldrv_2 at ss. For a rising WWL, WWL_N falls through the stronger n fingers, and in wwldrv_2 at tt it falls 39.6 ns before WWL rises. wwldrv_4 lags well under the stand-in's 1.12 us that this check measured before the drivers were drawn.

In rdsel4_1, RWL0_N is made from the loaded RWL0 line, so it lags by most of RWL0's own edge. A rising RWL0 is pulled up through two single p fingers in series and takes 5.42 us (20 % to 80 %) at ss, and RWL0_N follows 5.42 us after RWL0's middle. These rdsel4_1 figures hold for a read that finds each bit's RBL already at the level that the bit drives, so the opening ports move no bitline. A read that moves RBL, the ordinary read, was not run here, and its word-line edges and skew can differ from these.

## Hand calculation

The skew of rdsel4_1 is checked by hand. The RWL0_N net is loaded by the RWL_N gates of the 32 bits, by the cell's own RWL0_N net and by the met1 line. The load of one bit is the charge that a source draws as it ramps the bit's RWL_N from 0 to 0.5 V in 100 us and back, with RWL low and the bit written with D low. The charge on the way down is subtracted from the charge on the way up, so that leakage drops out. The cell's own net is measured the same way on a copy of the extracted rdsel4_1 in which the gates of the RWL0_N inverter are moved to the rails that switch it off, with EN low. The script takes that inverter as every transistor with a drain or source on RWL0_N and stops with an error unless each has its gate on RWL0 and both kinds are present. Its on current is the sum over a copy of each finger with 0.5 V on its gate and drain, from ngspice's operating point at the same corner. As RWL0 rises, RWL0_N falls through the n fingers, and as RWL0 falls it rises through the p fingers.

C V / 2 I alone comes to 8 % to 45 % of the simulated skew. At 0.5 V the inverter conducts little until RWL0 has nearly finished its edge, so the hand figure adds the half of RWL0's edge that follows its middle, with RWL0 at bit 0 (the inverter's input) taken as a straight ramp of its measured slew (slew / 0.6 / 2). The check passes when that figure lies within 25 % of the simulated skew at bit 31, and otherwise the script prints FAIL and exits with 1.

| Corner | RWL0 edge | 32 bits (fF) | Cell (fF) | met1 (fF) | RWL0_N (fF) | Fingers | Current (nA) | C V / 2 I (ns) | With RWL0's edge (ns) | Simulated (ns) | Hand / simulated | Other device / simulated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | rise | 31.92 | 1.21 | 13.72 | 46.85 | 2 n | 94.58 | 123.8 | 1568.6 | 1466.9 | 1.069 | 1.187 |
| tt_025C_0v50 | fall | 31.92 | 1.21 | 13.72 | 46.85 | 2 p | 39.60 | 295.8 | 665.3 | 664.8 | 1.001 | 0.742 |
| ss_025C_0v50 | rise | 30.42 | 1.27 | 13.72 | 45.41 | 2 n | 15.15 | 749.4 | 5269.1 | 5422.8 | 0.972 | 1.016 |
| ss_025C_0v50 | fall | 30.42 | 1.27 | 13.72 | 45.41 | 2 p | 11.46 | 990.5 | 3271.7 | 3197.1 | 1.023 | 0.948 |

The hand figure lies within 7 % of the simulated skew in every row. A factor of 2 either way falls far outside the tolerance, and so does a swapped edge: the hand figure of a rising RWL0 against the skew of a falling one comes to 2.36 at tt and 1.65 at ss, and the reverse to 0.45 and 0.60.

The device of the other edge is caught in one row only. With the n fingers' current in place of the p fingers' for a falling RWL0 at tt, the figure comes to 0.742 of the skew and fails. In the other three rows RWL0's edge makes 70 % to 92 % of the hand figure, and at ss the two currents lie within 32 % of each other, so the other device moves the figure by less than the tolerance and the check cannot tell the devices apart there.
