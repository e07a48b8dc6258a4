# Noise margins of the gates by ngspice measures

The noise bench (noise_CELL) reads VIL and VIH where the gain of a DC transfer curve passes unity, and takes NML and NMH from the outputs there. signoff judges the printed figure and does not simulate it again, so runs/noise_check.py finds the same points with a separate ngspice deck and compares every figure. The deck shares no code with the bench: it sweeps the input across the whole supply in 0.25 mV steps (the bench sweeps the steep stretch in 1 mV steps), takes the gain with ngspice's `deriv`, and finds the unity-gain points and the outputs there with `meas` (`when gain=1 rise=1` and `fall=last`, `find v(out) at=`). It also measures the last rise and the first fall and requires them to be the same points, so that a gain that crosses unity more than once each way fails.

## Method

Two curves are checked at tt and ss, 25 C, 0.5 V, with the kit's combined models and the simulator options of the sign-off configuration (klu, gmin 1e-18, gear). They are A1 to RWL0 of rdsel4_1 with A0 low and EN high, which inverts through the address inverter, the NAND2 and the NOR2, and WE to WWL of wwldrv_2 with SEL high, which follows its input through three stages. The curves were chosen on the stand-in netlists of tests/cases/benches/gates.spice, where the first was the worst of rdsel4_1; on the extracted cell the worst is A0 to RWL0, whose figure signoff's run prints. The script runs the bench for both cells and one deck for each curve, two ngspice processes at a time, and reads the bench's printed line for each curve. The check passes when every one of VIL, VIH, VOL, VOH, NML and NMH agrees within 2 mV, which a margin halved or NML and NMH swapped (75 mV apart on the rdsel4_1 curve) cannot meet.

The run below is on the extracted cells, build/extracted/CELL.spice as `signoff extract` wrote it at the commit that added this table.

## Result

    .venv/bin/python runs/noise_check.py

The script made 8 ngspice runs in 55 s on this machine and printed PASS.

| Corner | Cell | Curve | Method | VIL (mV) | VIH (mV) | VOL (mV) | VOH (mV) | NML (mV) | NMH (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | erbank__rdsel4_1 | A1 to RWL0 with A0 low and EN high | bench | 285.5 | 287.5 | 0.4 | 500.0 | 285.1 | 212.5 |
| tt_025C_0v50 | erbank__rdsel4_1 | A1 to RWL0 with A0 low and EN high | measures | 286.0 | 287.3 | 0.1 | 499.9 | 285.9 | 212.6 |
| tt_025C_0v50 | erbank__wwldrv_2 | WE to WWL with SEL high | bench | 287.5 | 294.2 | 0.9 | 499.1 | 286.5 | 204.9 |
| tt_025C_0v50 | erbank__wwldrv_2 | WE to WWL with SEL high | measures | 287.5 | 294.0 | 0.8 | 499.0 | 286.7 | 205.0 |
| ss_025C_0v50 | erbank__rdsel4_1 | A1 to RWL0 with A0 low and EN high | bench | 293.5 | 295.5 | 0.0 | 500.0 | 293.5 | 204.5 |
| ss_025C_0v50 | erbank__rdsel4_1 | A1 to RWL0 with A0 low and EN high | measures | 293.9 | 295.0 | 0.0 | 500.0 | 293.9 | 205.0 |
| ss_025C_0v50 | erbank__wwldrv_2 | WE to WWL with SEL high | bench | 296.0 | 301.4 | 0.4 | 499.4 | 295.6 | 198.0 |
| ss_025C_0v50 | erbank__wwldrv_2 | WE to WWL with SEL high | measures | 296.3 | 301.2 | 0.6 | 499.4 | 295.7 | 198.2 |

The two methods agree to 0.8 mV on the rdsel4_1 curve and to 0.3 mV on the wwldrv_2 curve. In the extracted rdsel4_1, A1 reaches RWL0 through its address inverter, the NAND2 and the NOR2, so the curve is steeper than that of the stand-in netlist of tests/cases/benches/gates.spice, on which the script was first run (0.1 mV apart there). Both curves pass from one unity-gain point to the other within 7 mV, so the bench's 1 mV steps hold few points of their steep stretch and place each unity-gain point to a few tenths of a millivolt. On the stand-in netlist at tt, a sweep of the whole supply in 0.5 mV steps gave the same rdsel4_1 figures to 0.1 mV, and the bench took 40.5 s with it against 13.1 s with the coarse sweep and 0.5 mV steps over the steep stretch only.
