# Supply energy of the key edges of erbank__cambit_1 against its Liberty

erbank__cambit_1 is the CAM bit, whose MATCH is !(IQ&KEY_N | IQ_N&KEY). runs/key_energy_check.py takes the energy that the cell draws from VPWR and VPB at each edge of KEY and of KEY_N, with the other key low, on the stored level at which MATCH stands and on the one at which it moves, and compares it with the sum that a power tool takes from the Liberty. At every key edge the tool adds the key pin's own internal_power, where its `when` holds in the state before the edge, to the internal_power of the key's arc to MATCH where the edge moves MATCH. All tables are read at the centre grid point. The script reads the Liberty with the reader of runs/energy_check.py, and its decks are its own, not the characteriser's.

## Method

Each event is one plain ngspice 45 deck on the extracted netlist, with the kit's combined models at the corner's process, 25 C and the simulator options of the sign-off configuration (klu, gmin 1e-18, gear). VPWR and VPB are at 0.5 V, MATCH carries the centre load, and the inputs are straight ramps of the centre slew from 20 % to 80 %. The deck starts with WWL high and WWL_N low on the stored level and both keys low, closes the write, and then raises and lowers the key, each edge followed by a hold of 3 ms at tt and 40 ms at ss. The energy of an edge is the supply energy from the start of its ramp to the end of its hold, less the leakage of the state that it leads to over the same time (the mean supply power over the last 2 % of the hold), and less C·V² where MATCH rises. Every event is run again with holds twice as long.

The script fails where an edge's Liberty sum is off by more than 10 % of the simulation plus 0.002 fJ, where the doubled hold moves an edge by more than 1 % plus 0.002 fJ, or where the two edges of one event, whose Liberty figures differ by more than 5 %, fit the simulation better swapped. The floor of 0.002 fJ is below every key edge's energy, the least being 0.017 fJ, so a factor of 2 fails on every edge, and a swapped rise and fall fails on every event, since the two edges of each event differ in sign or by at least 40 % of the larger.

## The Liberty of this commit

    .venv/bin/python runs/key_energy_check.py --liberty lib/erbank__tt_025C_0v50.lib --netlist build/extracted/erbank__cambit_1.spice --corner tt_025C_0v50

The 8 ngspice runs took 148 s at tt and 181 s at ss (`--corner ss_025C_0v50` on the slow Liberty), two at a time, while a sign-off run shared the machine. The script printed PASS at both corners. Every edge lies within 0.0023 fJ of the simulation.

At tt, slew 167.5 ns, load 4.362 fF, 3 ms holds:

| Event | Edge | Simulated (fJ) | Liberty (fJ) | Difference (fJ) | Doubled hold (fJ) | Liberty terms (fJ) |
|---|---|---|---|---|---|---|
| KEY cycle, stored 0, MATCH moves | KEY rise | 0.2687 | 0.2685 | -0.0002 | 0.2682 | KEY rise -0.0924 + KEY to MATCH fall 0.3609 |
| KEY cycle, stored 0, MATCH moves | KEY fall | 0.4611 | 0.4605 | -0.0006 | 0.4611 | KEY fall 0.1090 + KEY to MATCH rise 0.3515 |
| KEY cycle, stored 1, MATCH stands | KEY rise | -0.0924 | -0.0924 | +0.0000 | -0.0929 | KEY rise -0.0924 |
| KEY cycle, stored 1, MATCH stands | KEY fall | 0.1110 | 0.1090 | -0.0020 | 0.1110 | KEY fall 0.1090 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N rise | -0.0741 | -0.0736 | +0.0005 | -0.0747 | KEY_N rise -0.0736 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N fall | 0.1038 | 0.1044 | +0.0006 | 0.1037 | KEY_N fall 0.1044 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N rise | 0.0170 | 0.0171 | +0.0002 | 0.0164 | KEY_N rise -0.0736 + KEY_N to MATCH fall 0.0907 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N fall | 0.3427 | 0.3415 | -0.0012 | 0.3427 | KEY_N fall 0.1044 + KEY_N to MATCH rise 0.2372 |


At ss, slew 727 ns, load 4.211 fF, 40 ms holds:

| Event | Edge | Simulated (fJ) | Liberty (fJ) | Difference (fJ) | Doubled hold (fJ) | Liberty terms (fJ) |
|---|---|---|---|---|---|---|
| KEY cycle, stored 0, MATCH moves | KEY rise | 0.2758 | 0.2752 | -0.0006 | 0.2742 | KEY rise -0.0870 + KEY to MATCH fall 0.3622 |
| KEY cycle, stored 0, MATCH moves | KEY fall | 0.4636 | 0.4615 | -0.0021 | 0.4617 | KEY fall 0.1041 + KEY to MATCH rise 0.3574 |
| KEY cycle, stored 1, MATCH stands | KEY rise | -0.0868 | -0.0870 | -0.0002 | -0.0879 | KEY rise -0.0870 |
| KEY cycle, stored 1, MATCH stands | KEY fall | 0.1063 | 0.1041 | -0.0023 | 0.1052 | KEY fall 0.1041 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N rise | -0.0612 | -0.0608 | +0.0005 | -0.0626 | KEY_N rise -0.0608 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N fall | 0.0956 | 0.0956 | +0.0001 | 0.0938 | KEY_N fall 0.0956 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N rise | 0.0260 | 0.0255 | -0.0005 | 0.0241 | KEY_N rise -0.0608 + KEY_N to MATCH fall 0.0863 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N fall | 0.3464 | 0.3448 | -0.0016 | 0.3452 | KEY_N fall 0.0956 + KEY_N to MATCH rise 0.2491 |


A key pin's own internal_power has no `when`, and is the energy of its edge where MATCH stands, so a power tool adds it to every edge of that key. Each key's arc to MATCH holds the rest of an edge that moves MATCH: the KEY to MATCH fall arc at tt states 0.3609 fJ, which with KEY's own rise, -0.0924 fJ, gives the 0.2685 fJ of the whole edge. No `when` made of pins could hold the pin's energy off the edges that move MATCH, because MATCH is high before a key rises whether or not it then falls.

## The Liberty of commit b8cbb1e

    .venv/bin/python runs/key_energy_check.py --liberty lib/erbank__tt_025C_0v50.lib --netlist build/extracted/erbank__cambit_1.spice --corner tt_025C_0v50

The 8 ngspice runs took 82 s, two at a time. The script printed FAIL and exited with 1. Slew 167.5 ns, load 4.362 fF:

| Event | Edge | Simulated (fJ) | Liberty (fJ) | Difference (fJ) | Doubled hold (fJ) | Liberty terms (fJ) |
|---|---|---|---|---|---|---|
| KEY cycle, stored 0, MATCH moves | KEY rise | 0.2687 | 0.3279 | +0.0591 | 0.2682 | KEY rise 0.0924 + KEY to MATCH fall 0.2355 |
| KEY cycle, stored 0, MATCH moves | KEY fall | 0.4611 | 0.3263 | -0.1348 | 0.4611 | KEY fall -0.0918 + KEY to MATCH rise 0.4182 |
| KEY cycle, stored 1, MATCH stands | KEY rise | -0.0924 | 0.0924 | +0.1847 | -0.0929 | KEY rise 0.0924 |
| KEY cycle, stored 1, MATCH stands | KEY fall | 0.1110 | -0.0918 | -0.2029 | 0.1110 | KEY fall -0.0918 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N rise | -0.0741 | 0.1411 | +0.2152 | -0.0747 | KEY_N rise 0.1411 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N fall | 0.1038 | -0.1101 | -0.2139 | 0.1037 | KEY_N fall -0.1101 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N rise | 0.0170 | 0.1585 | +0.1416 | 0.0164 | KEY_N rise 0.1411 + KEY_N to MATCH fall 0.0174 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N fall | 0.3427 | 0.2266 | -0.1161 | 0.3427 | KEY_N fall -0.1101 + KEY_N to MATCH rise 0.3367 |

The same command with `--corner ss_025C_0v50` on the slow Liberty (slew 727 ns, load 4.211 fF, holds of 40 ms) took 67 s and printed FAIL:

| Event | Edge | Simulated (fJ) | Liberty (fJ) | Difference (fJ) | Doubled hold (fJ) | Liberty terms (fJ) |
|---|---|---|---|---|---|---|
| KEY cycle, stored 0, MATCH moves | KEY rise | 0.2758 | 0.3197 | +0.0439 | 0.2742 | KEY rise 0.0870 + KEY to MATCH fall 0.2327 |
| KEY cycle, stored 0, MATCH moves | KEY fall | 0.4636 | 0.3225 | -0.1411 | 0.4617 | KEY fall -0.0868 + KEY to MATCH rise 0.4093 |
| KEY cycle, stored 1, MATCH stands | KEY rise | -0.0868 | 0.0870 | +0.1738 | -0.0879 | KEY rise 0.0870 |
| KEY cycle, stored 1, MATCH stands | KEY fall | 0.1063 | -0.0868 | -0.1931 | 0.1052 | KEY fall -0.0868 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N rise | -0.0612 | 0.1345 | +0.1957 | -0.0626 | KEY_N rise 0.1345 |
| KEY_N cycle, stored 0, MATCH stands | KEY_N fall | 0.0956 | -0.1049 | -0.2004 | 0.0938 | KEY_N fall -0.1049 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N rise | 0.0260 | 0.1603 | +0.1343 | 0.0241 | KEY_N rise 0.1345 + KEY_N to MATCH fall 0.0258 |
| KEY_N cycle, stored 1, MATCH moves | KEY_N fall | 0.3464 | 0.2347 | -0.1117 | 0.3452 | KEY_N fall -0.1049 + KEY_N to MATCH rise 0.3396 |


Every edge misses. The key pins' own energies are written under the wrong edge: a key's rise where MATCH stands takes energy back from the supplies, and its fall draws it, while the Liberty states the reverse. The key pins' internal_power carries no `when`, so an edge that moves MATCH adds the pin's energy to the arc's. The arcs themselves end short of the supply's settling: the KEY to MATCH rise arc states 0.418 fJ at tt where the event less the pin's standing fall would need 0.350 fJ. tests/test_key_energy_check.py holds these tt figures against a cut of this Liberty (tests/cases/characterise/cambit_1_keys_swapped.lib), which must fail, and does.

## Holds

At ss, after KEY_N falls on a stored 0 (MATCH standing), the supply power stays near 0.1497 pW, about 2 % below the masked state's 0.1532 pW, for about 6 ms, and only then climbs to it, by about 16 ms; that was read off an 80 ms hold of the same deck. The edge's energy therefore comes out the same with 3 and 6 ms holds and wrong with both. The same command with `--hold` on the Liberty of commit b8cbb1e gave, for that edge at ss:

| Hold (ms) | KEY_N fall, stored 0 (fJ) | Doubled hold (fJ) |
|---|---|---|
| 3 | 0.1340 | 0.1336 |
| 12 | 0.1119 | 0.0952 |
| 40 | 0.0956 | 0.0938 |

Every other edge moved by less than 0.01 fJ across these holds. At tt a 12 ms hold moved no edge by more than 0.0004 fJ from the 3 ms figures, so the script holds 3 ms at tt and 40 ms at ss unless `--hold` is given.
