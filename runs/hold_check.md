# Hold of rfbit_1 behind the word-line driver

Finding R9 of the design review observes that while WWL_N lags WWL, the input pfet of erbank__rfbit_1 stays on until WWL_N rises, so the hold of D must be taken at the later edge. The Liberty therefore gives pin D a `hold_rising` arc against WWL_N, and a `hold_falling` arc against WWL with the same values, because the characteriser drives the pair together. runs/hold_check.py compares the `hold_rising` arc with the hold that a transient finds when the extracted erbank__wwldrv_4 drives 32 extracted bits.

## Method

The deck is the one of the skew check (Skew of the word-line pairs on a 32-bit word): the extracted wwldrv_4 at tap 0 of WWL and WWL_N, both as met1 lines of 32 bits, and 32 extracted erbank__rfbit_1, with the kit's combined models at 0.5 V and 25 C. SEL is held high and WE moves the pair. WE's edge is the centre input slew of wwldrv_4's own Liberty (the middle point of index_1 of the template wwldrv_4_delay), or 100 ns when the Liberty has no wwldrv_4. Bit 31, at the far end of the lines, takes D from its own source, and every other bit has D low.

The script reads the Liberty with the project's Liberty reader and takes the group `timing ()` of pin D of erbank__rfbit_1 with `related_pin : "WWL_N"` and `timing_type : "hold_rising"`. Its `rise_constraint` gives the hold of D rising and its `fall_constraint` the hold of D falling. Each is a 3 x 3 table over `related_pin_transition` and `constrained_pin_transition` in ns, and the check takes the centre entry. D's slew in the transient is the centre `constrained_pin_transition` of the table. The Liberty must name the corner as its `default_operating_conditions`, and a missing group, a table of another shape, a wwldrv_4 without its delay template or a value that is not a number stops the check with an error.

Each run starts at the operating point with WE high, so WWL is high and writes the old level of D into bit 31 (low for the hold of D rising, high for D falling). After one window (2 us at tt, 8 us at ss) WE falls, so WWL falls and WWL_N rises. A first run with D at rest finds the time at which WWL_N crosses 50 % at bit 31. In each later run the middle of D's edge comes a gap after that time, and the run goes on for one window after the later of the crossing and the end of D's edge. Bit 31 keeps its level when its storage node x (`xbit31.x` in the extracted netlist) ends within 30 % of the swing of its old level and never strays past half the swing, which is how the characteriser judges a hold.

A bisection on the gap finds the least gap at which bit 31 keeps its level, to 1/50 of the Liberty's hold or 2 ns, whichever is larger. The transient's hold is D's 50 % crossing less WWL_N's 50 % crossing at bit 31 in the passing run at the end of the bracket. The script also gives D's crossing less WWL's 50 % crossing there, which shows the effect of the skew. The largest time step is 1/800 of the window, and a run with `--steps 3200` at ss moved neither hold by more than 0.1 ns.

The Liberty's hold covers the transient's when it is not shorter. The check prints whether it covers and by how much the two differ, and it fails when they differ by more than 25 % of the larger or by more than two bisection steps, whichever is larger. A factor of 2 either way falls outside that band.

    .venv/bin/python runs/hold_check.py --liberty lib/erbank__ss_025C_0v50.lib --corner ss_025C_0v50
    .venv/bin/python runs/hold_check.py --liberty lib/erbank__tt_025C_0v50.lib --corner tt_025C_0v50

Each command runs the two edges of D as two ngspice processes with one thread each.

## Results

The figures come from the two commands above, run against the Liberty in lib/ on the extracted netlists. WE fell in 323.4 ns at ss and 68.8 ns at tt, the centre slews of wwldrv_4's Liberty. The runs took 260 s (ss) and 275 s (tt) on this machine in 17 ngspice runs each. The ss run printed PASS and the tt run printed FAIL and exited with 1. D's slew was the centre constrained_pin_transition of 408.2 ns at ss and 96.1 ns at tt, and the bisection stopped at 24.2 and 22.9 ns at ss and at 4.5 and 6.2 ns at tt.

| Corner | D | Liberty hold (ns) | Transient hold from WWL_N (ns) | From WWL (ns) | Liberty less transient (ns) | Allowed (ns) | Liberty covers | Within tolerance |
|---|---|---|---|---|---|---|---|---|
| ss_025C_0v50 | rise | -1209.8 | -1539.2 | -1140.0 | 329.4 | 384.8 | yes | yes |
| ss_025C_0v50 | fall | -1142.6 | -1031.4 | -632.7 | -111.2 | 285.6 | no | yes |
| tt_025C_0v50 | rise | -226.0 | -367.1 | -221.4 | 141.1 | 91.8 | yes | no |
| tt_025C_0v50 | fall | -312.4 | -293.1 | -147.5 | -19.4 | 78.1 | no | yes |

For D falling the hold is set by WWL_N, as finding R9 expects. Measured from WWL_N it lies within the tolerance of the Liberty's, but the Liberty's hold is shorter by 111.2 ns at ss and 19.4 ns at tt, so it does not cover the transient's. For D rising the bit can be written only through its input n devices, which WWL closes, so the hold follows WWL and, measured from WWL_N, lies about a skew earlier. The Liberty's hold then covers the transient's with 329.4 ns to spare at ss, within the tolerance, and 141.1 ns at tt, outside it, so the check fails at tt.

In these runs WWL_N lagged WWL by about 400 ns at ss and 146 ns at tt at bit 31, as in the skew check. wwldrv_4's WWL_N slew at bit 31 (865 ns at ss, 270 ns at tt) is longer than the centre related_pin_transition of the tables (408.2 and 96.1 ns), and the check takes the centre entry as it stands.
