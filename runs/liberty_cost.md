# Cost of the Liberty step

The characteriser's cost was measured on erbank__lat1_1 at tt_025C_0v50 and ss_025C_0v50, on two cores (`taskset -c 0,1`), before and after the changes that design review finding R10 asks for. ngspice seconds are the processor time of the ngspice processes, read from /proc as each job ends. Model loading is the time from starting ngspice on its deck to its first answer.

## Commands

Before, at commit 212b849 (one process a job, eight jobs a cell and corner, the corners one after another as `make lib` ran them):

    taskset -c 0,1 .venv/bin/python -m erbank.characterise --config signoff/erbank.toml --corner tt_025C_0v50 --out /tmp/before/erbank__tt_025C_0v50.lib --work /tmp/before/work erbank__lat1_1
    taskset -c 0,1 .venv/bin/python -m erbank.characterise --config signoff/erbank.toml --corner ss_025C_0v50 --out /tmp/before/erbank__ss_025C_0v50.lib --work /tmp/before/work erbank__lat1_1

Each was timed by /usr/bin/time, and the model loading of one process was timed on its own by starting `ngspice -p` on a job's deck and quitting at once (10.7 s and 11.3 s wall, 9.4 s and 10.6 s user).

After, at the commit that adds this report:

    taskset -c 0,1 make lib
    taskset -c 0,1 .venv/bin/python runs/liberty_cost.py measure --corner tt_025C_0v50 --corner ss_025C_0v50 --standin --records /tmp/cost/standin.json
    .venv/bin/python runs/liberty_cost.py project

The second command characterises a stand-in for lat4_1, because lat4_1 and lat4_2 are not drawn yet: four extracted lat1_1 whose GATE pins are joined (64 devices, each bit with its own gate buffer, where lat4_1 will have 52 devices and one buffer). It runs every measurement of the characteriser, with the four bits sharing runs, and writes no Liberty, because the Liberty writer describes single latches only.

## lat1_1, per corner

| | Before, tt | Before, ss | After, tt | After, ss |
|---|---|---|---|---|
| ngspice processes | 8 | 8 | 1 | 1 |
| runs | 395 | 402 | 337 | 358 |
| processor seconds (whole process tree before, ngspice after) | 222.3 | 245.1 | 102.4 | 100.3 |
| model loading, seconds | about 80 (8 x 10) | about 80 | 7.6 | 6.4 |
| share of model loading | 36 % | 33 % | 7 % | 6 % |
| runs in setup, hold and pulse-width bisection | 300 (76 %) | 310 (77 %) | 242 (72 %) | 262 (73 %) |
| seconds in bisection, less model loading | 97 of 145 | 121 of 180 | 49 of 95 | 48 of 94 |

The two corners took 126 s and 139 s of wall time one after another before, and 110 s together after. The centre, leakage and input-energy jobs now hold each state until its supply power settles, which added a few runs (the input energies hold every edge for milliseconds, see doc/manual.rst, Characterisation), and two runs a corner find the energy tails of the arcs.

The saving came from three changes. Each cell and corner is one ngspice process that loads the models once. Every bisection stops at 1/50 of the centre delay (it was 1/200). A run that only decides whether a level was stored (setup, hold and pulse width) takes a longest time step of a tenth of the fastest output edge, where the delay and slew runs keep a fortieth. A tenth moved output slews by up to 4 % when it was tried on the delay runs, so it is kept to decisions.

## Four bits against one

| Job | lat1_1 tt runs | lat1_1 tt seconds | stand-in tt runs | stand-in tt seconds | stand-in ss runs | stand-in ss seconds |
|---|---|---|---|---|---|---|
| model loading | | 7.6 | | 8.3 | | 9.3 |
| centre | 6 | 3.1 | 6 | 14.6 | 6 | 11.4 |
| leakage | 1 | 0.3 | 1 | 1.7 | 1 | 1.5 |
| data arcs | 50 | 12.8 | 50 | 55.8 | 50 | 53.9 |
| enable arcs | 25 | 24.9 | 25 | 124.9 | 25 | 122.4 |
| energy tails | 2 | 0.9 | 6 | 7.3 | 6 | 6.5 |
| input energy | 11 | 3.4 | 13 | 14.5 | 13 | 14.6 |
| setup and hold, D rising | 90 | 13.8 | 95 | 50.4 | 91 | 44.4 |
| setup and hold, D falling | 95 | 14.7 | 105 | 54.2 | 90 | 39.1 |
| pulse width | 57 | 20.9 | 57 | 69.7 | 53 | 60.2 |
| total | 337 | 102.4 | 358 | 401.4 | 335 | 363.3 |

The four bits need about as many runs as one, because every run moves all four D inputs and measures all four outputs, and the bisections try a separate D offset for each bit in the same transient. Each run of the stand-in costs about four times a run of lat1_1, because the circuit is four times larger (the ratio of run seconds, less model loading, is 4.1 at tt and 3.8 at ss). Before the change each D pin would have had its own tables and bisections, so the runs would also have been four times as many.

## Projection for the ten cells

The projection takes the measured run seconds of lat1_1 (94.4 s a corner, less model loading, the mean of tt and ss) and scales them by the cell's device count over 16, which is what the stand-in showed. The jobs of each cell are estimated from its pins: the register-file and CAM bits add a table like the enable arcs for each three-state read port or a table like the data arcs for each compare input, and the logic cells have no bisection and one table like the data arcs for each input, all outputs measured in the same runs. Model loading is 7.5 s a cell and corner. This is a benchmark projection, not a measurement of cells that are not drawn yet, and the table is what `runs/liberty_cost.py project` printed from the records of `make lib`.

| Cell | Devices | Jobs beyond lat1_1's | Processor seconds, both corners | Before the change, by the same model |
|---|---|---|---|---|
| lat1_1 | 16 | | 203 (measured) | 467 (measured) |
| lat4_1 | 52 | | 627 | 4,156 |
| lat4_2 | 60 | | 721 | 4,771 |
| rfbit_1 | 14 | one read port | 224 | 502 |
| rfbit2r_1 | 18 | two read ports | 341 | 692 |
| cambit_1 | 18 | KEY and KEY_N | 283 | 599 |
| rdsel4_1 | 46 | logic, three inputs | 277 | 589 |
| wwldrv_2 | 12 | logic, two inputs | 64 | 241 |
| wwldrv_4 | 20 | logic, two inputs | 97 | 295 |
| camand4_1 | 12 | logic, four inputs | 102 | 303 |
| total | | | 2,939 | 12,616 |

On two cores that is about 1,470 s, or 24.5 minutes, against the 13 minutes that the architecture budgets for Liberty (CI section), so the shortfall is about 11.5 minutes. lat4_1 and lat4_2 take 46 % of the total and the bisections about half of every storage cell, so the next cuts would be there. The last column applies the same model to the code before the change, with eight model loads a cell and corner and a table set for each bit: about 12,600 processor seconds, or 105 minutes on two cores. R10's estimate of 21 to 41 minutes counted runs alone and took a run of a four-bit cell to cost what a run of lat1_1 costs.
