# Hold noise margin of erbank__lat1_1 by noise sources

erbank__lat1_1 holds its bit in a loop of two inverters with GATE low: the loop inverter drives y from the storage node x, and the feedback clocked inverter drives x from y. The hold bench (hold_lat1_1) cuts that loop at x and takes the margin from the butterfly of the two halves. This check keeps the loop closed and finds the margin from series noise sources instead, so it shares no method and no code with the bench.

## Method

A voltage source vn is placed in series with each input of the loop. The loop inverter sees x + vn and the feedback clocked inverter sees y − vn, so a positive vn pushes a stored 0 on x towards 1 and a negative one pushes a stored 1 towards 0. The margin of a stored level is the vn at which the loop loses that stable state, and the hold margin is the smaller of the two. Seevinck's definition makes this equal to the side of the largest square in the matching lobe of the butterfly.

The script writes one ngspice 45 deck and runs it in batch mode on the extracted netlist, with the kit's combined models at tt, 25 C and the simulator options of the sign-off configuration (klu, gmin 1e-18, gear). The supply is 0.5 V, GATE is low, Q is unloaded, and D is held at 0 and then at 0.5 V. In each of the two transients vn ramps from −0.3 V to 0.3 V in 240 ms and back. At −0.3 V only the stored 0 exists, so the loop starts in it. A flip is read at the last time point before x crosses 0.25 V. A ramp four times as fast moved the flips by 0.23 mV.

A DC sweep of vn was tried first and could not be used. Over one sweep from −0.3 V to 0.3 V at D = 0, x crossed 0.25 V 175 times and took values between the rails, because each point's operating point may land on either stable state or on the metastable one.

## Result

    .venv/bin/python runs/snm_check.py --netlist build/extracted/erbank__lat1_1.spice --butterfly 37.6039

The butterfly figure is the one that `signoff sim signoff/erbank.toml hold_lat1_1 --samples 30` printed at tt_025C_0v50 on the same netlist. The script's one ngspice run took 12 s, and it printed PASS, which needs the two figures within 5 % of the butterfly's.

| D | Stored 0 lost at (mV) | Butterfly lobe, x low (mV) | Stored 1 lost at (mV) | Butterfly lobe, x high (mV) |
|---|---|---|---|---|
| 0 | 188.1 | 188.0 | 188.1 | 188.1 |
| 1 | 188.3 | 188.1 | 188.1 | 188.1 |

| Method | Hold noise margin (% of 0.5 V) |
|---|---|
| butterfly, hold_lat1_1 | 37.60 |
| noise sources, closed loop | 37.62 |

The lobes are those that the bench printed in the same run. The two methods differ by at most 0.2 mV, which is within their own errors. The flip is read while the state is already leaving its branch, which puts the noise-source figures high, and a faster ramp raised them further. The bench's curves are straight between sweep points, which puts its lobes low, and at ss a bench run with 2.5 times as many coarse sweep points raised its smaller lobe by 0.3 mV.
