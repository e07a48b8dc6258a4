# Characteriser check of erbank__lat1_1

One delay and one input capacitance of the typical Liberty are compared with simulations that do not use the characteriser's code. Both run on the extracted netlist, with the kit's combined models at tt, 0.5 V, 25 C and the simulator options of signoff/erbank.toml.

## Commands

The Liberty was written by

    python -m erbank.characterise --config signoff/erbank.toml --corner tt_025C_0v50 --out build/lib/erbank__tt_025C_0v50.lib --workers 6 erbank__lat1_1

from build/extracted/erbank__lat1_1.spice, and the numbers below were printed by

    .venv/bin/python -m pytest -q -s tests/test_characterise_check.py

## Delay

A plain transient deck drives GATE with a straight ramp of the table's centre slew (100.8 ns from 20 % to 80 %) into the centre load (4.572 fF), and ngspice's own `.meas` takes GATE to Q at 50 %.

| Arc | Liberty | Plain transient | Difference | Tolerance |
|---|---|---|---|---|
| GATE to Q, Q rising | 387.92 ns | 389.09 ns | -0.30 % | 2 % |
| GATE to Q, Q falling | 417.12 ns | 418.70 ns | -0.38 % | 2 % |

The two edges differ by about 7 %, more than twice the tolerance, so a swapped rise and fall fails the test, as does a factor of 2.

## Capacitance

An AC analysis at 10 kHz gives the small-signal capacitance of D at 51 bias points from 0 to 0.5 V, with GATE low and with GATE high. The mean over the swing is the charge over swing that Liberty states.

| Quantity | Value |
|---|---|
| Liberty capacitance of D | 1.1430 fF |
| small-signal mean, GATE low | 1.0673 fF |
| small-signal mean, GATE high | 1.2998 fF |
| small-signal mean of both | 1.1836 fF |
| difference | -3.4 %, against a tolerance of 8 % |

The characteriser takes its charge from transients that switch D from a state held for about 2 us, while the small-signal sweep sets every bias point at its operating point. The 3.4 % gap was not traced further.
