# Supply energy of erbank__lat1_1 against its Liberty

erbank__lat1_1 is the positive-level latch, with Q following D while GATE is high. This check takes the energy that the cell draws from VPWR and VPB over whole input cycles and compares it with the sum that a power tool takes from the typical Liberty. The simulation does not use the characteriser's code. At every input edge the tool adds the input pin's internal_power, where its `when` holds in the state before the edge, to the internal_power of the arc from that input to each output that the edge moves. All tables are read at the centre grid point, a slew of 100.8 ns and a load of 4.572 fF.

## Method

The script writes one plain ngspice 45 deck for each event and runs it in batch mode on the extracted netlist, with the kit's combined models at tt, 25 C and the simulator options of the sign-off configuration (klu, gmin 1e-18, gear). VPWR and VPB are at 0.5 V, Q carries 4.572 fF, and the inputs are straight ramps of 168 ns, which is 100.8 ns from 20 % to 80 %.

Each deck starts with GATE high, then lowers GATE, sets D where the event needs it, and then runs the event's two edges. Every edge is followed by a hold of 3 ms. The energy of an edge is the supply energy from the start of its ramp to the end of its hold, less the leakage of the state that it leads to over the same time, and less C·V² (1.143 fJ) where Q rises. The leakage is the mean supply power over the last 2 % of the hold. Every event is run again with 6 ms holds, and the change is printed as the doubled-hold column. The D cycle is run with Q held at 0 (5a) and at 1 (5b).

The script fails when a cycle differs by more than 10 %, when the doubled hold moves a cycle by more than 1 %, or when two edges whose Liberty figures differ by more than 5 % fit the simulation better swapped. Every table is at least 42 % of one event's sum, so a factor of 2 in any table moves its event by at least 21 %. The cycle sums alone cannot show a swapped edge, because each cycle holds both edges of its input, and the GATE-to-Q arc's rise and fall differ by only 7.6 %, so the swap test is made on the edges.

## The Liberty of this commit

    .venv/bin/python runs/energy_check.py --liberty lib/erbank__tt_025C_0v50.lib --netlist build/extracted/erbank__lat1_1.spice

The 12 ngspice runs took 1,075 s, two at a time, while other runs shared the machine. The script printed PASS.

| Event | Simulated (fJ) | Liberty (fJ) | Difference (%) | Doubled hold (%) |
|---|---|---|---|---|
| 1. GATE cycle, Q rises | 2.5436 | 2.5415 | -0.1 | 0.00 |
| 2. GATE cycle, Q falls | 2.6592 | 2.6606 | 0.1 | 0.00 |
| 3. GATE cycle, Q holds 1 | 1.5278 | 1.5276 | -0.0 | 0.00 |
| 4. GATE cycle, Q holds 0 | 1.5589 | 1.5573 | -0.1 | 0.00 |
| 5a. D cycle, Q held at 0 | 0.0319 | 0.0329 | 3.1 | 0.26 |
| 5b. D cycle, Q held at 1 | 0.0463 | 0.0474 | 2.5 | 0.02 |

| Event | Edge | Simulated (fJ) | Liberty (fJ) | Difference (%) | Liberty terms (fJ) |
|---|---|---|---|---|---|
| 1 | GATE rise | 1.6481 | 1.6463 | -0.1 | GATE to Q rise 1.6463 |
| 1 | GATE fall | 0.8955 | 0.8952 | -0.0 | GATE fall 0.8952 |
| 2 | GATE rise | 1.7693 | 1.7710 | 0.1 | GATE to Q fall 1.7710 |
| 2 | GATE fall | 0.8899 | 0.8896 | -0.0 | GATE fall 0.8896 |
| 3 | GATE rise | 0.6323 | 0.6323 | 0.0 | GATE rise 0.6323 |
| 3 | GATE fall | 0.8956 | 0.8952 | -0.0 | GATE fall 0.8952 |
| 4 | GATE rise | 0.6690 | 0.6677 | -0.2 | GATE rise 0.6677 |
| 4 | GATE fall | 0.8899 | 0.8896 | -0.0 | GATE fall 0.8896 |
| 5a | D rise | -0.0682 | -0.0687 | -0.7 | D rise -0.0687 |
| 5a | D fall | 0.1001 | 0.1016 | 1.5 | D fall 0.1016 |
| 5b | D rise | -0.1487 | -0.1477 | 0.7 | D rise -0.1477 |
| 5b | D fall | 0.1950 | 0.1952 | 0.1 | D fall 0.1952 |

The GATE edge that moves Q is counted once, in the GATE-to-Q arc, and GATE's own energy counts only where D equals Q. GATE's and D's own energies are stated for each stored level, because the D cycle costs 0.032 fJ with Q at 0 and 0.046 fJ with Q at 1.

## The Liberty before the change

The same command on the Liberty of commit 212b849, read through `git show HEAD:lib/erbank__tt_025C_0v50.lib` into a temporary file before the Liberty was rebuilt, exited with status 1 (the doubled-hold column is the same as above).

| Event | Simulated (fJ) | Liberty (fJ) | Difference (%) |
|---|---|---|---|
| 1. GATE cycle, Q rises | 2.5436 | 3.1800 | 25.0 |
| 2. GATE cycle, Q falls | 2.6592 | 3.2981 | 24.0 |
| 3. GATE cycle, Q holds 1 | 1.5278 | 1.5148 | -0.9 |
| 4. GATE cycle, Q holds 0 | 1.5589 | 1.5148 | -2.8 |
| 5a. D cycle, Q held at 0 | 0.0319 | 0.0729 | 128.6 |
| 5b. D cycle, Q held at 1 | 0.0463 | 0.0729 | 57.5 |

Events 1 and 2 missed because GATE's own internal_power had no `when`, so the tool added it at the edge that moved Q, while the GATE-to-Q arc already held that whole edge. The D cycle was stated at 0.0729 fJ, more than the supplies give, because the characteriser's window ended about 2 us after each edge. It had been thought to understate D's energy, against the 0.119 fJ that signoff's arcs check reports, but no hold that was run here, from 100 us to 12 ms, gave a figure near 0.119 fJ.

## Holds

After D falls with GATE low and Q at 0, the node between the input stage's two n devices (ni in the extracted netlist) is left at about 0.30 V. It leaks down to 32 mV over about 2 ms, and until then the supply power stays about 0.04 pW below that state's leakage of 4.5785 pW. At the end of the 3 ms holds, each state's leakage equals the Liberty's leakage_power for that state to the fourth digit (4.5785 pW with D, GATE and Q low, 4.6399 pW with only D high). Event 5a with shorter holds, from the same script with `--hold`, on the Liberty of commit 212b849, shows how far the D fall moves.

| Hold (us) | 5a simulated (fJ) | 5a doubled hold (%) |
|---|---|---|
| 200 | 0.0724 | -0.20 |
| 1000 | 0.0559 | -42.81 |
| 3000 | 0.0319 | 0.26 |

With 200 us holds the doubled-hold check passes, although the energy has not settled, because 400 us is still short of the slow part. The Liberty's old 0.0729 fJ is within 1 % of the 200 us figure. The other events moved by less than 1 % across all three holds.

The time step is set by breakpoints, at 1 ns at each edge and growing to 1 % of the time since the edge, because the default charge tolerance is far above the charge that this cell moves. With 200 us holds, a fixed 1 ns step gave 0.07236 fJ and 0.04639 fJ for 5a and 5b, against 0.07242 fJ and 0.04634 fJ with the breakpoint steps.
