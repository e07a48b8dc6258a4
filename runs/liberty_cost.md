# Cost of the Liberty step

The characteriser's cost was measured on erbank__lat1_1 at tt_025C_0v50 and ss_025C_0v50, on two cores (`taskset -c 0,1`), before and after the changes that design review finding R10 asks for. ngspice seconds are the processor time of the ngspice processes, read from /proc as each job ends. Model loading is the time from starting ngspice on its deck to its first answer.

## Commands

Before, at commit 212b849 (one process a job, eight jobs a cell and corner, the corners one after another as `make lib` ran them):

    taskset -c 0,1 .venv/bin/python -m erbank.characterise --config signoff/erbank.toml --corner tt_025C_0v50 --out build/before/erbank__tt_025C_0v50.lib --work build/before/work erbank__lat1_1
    taskset -c 0,1 .venv/bin/python -m erbank.characterise --config signoff/erbank.toml --corner ss_025C_0v50 --out build/before/erbank__ss_025C_0v50.lib --work build/before/work erbank__lat1_1

Each was timed by /usr/bin/time, and the model loading of one process was timed on its own by starting `ngspice -p` on a job's deck and quitting at once (10.7 s and 11.3 s wall, 9.4 s and 10.6 s user).

After, the Liberty step of `.ci/run` on a clean clone of commit edeaf52 under `taskset -c 0,1`, which runs `make lib` on lat1_1 and lat4_1, and then:

    .venv/bin/python runs/liberty_cost.py project --records 'build/characterise/{corner}/records.json'

The stand-in below was measured at commit d314cf8, before lat4_1 was drawn, by:

    taskset -c 0,1 .venv/bin/python runs/liberty_cost.py measure --corner tt_025C_0v50 --corner ss_025C_0v50 --standin --records build/cost/standin.json

It characterises four extracted lat1_1 whose GATE pins are joined (64 devices, each bit with its own gate buffer) and writes no Liberty.

## lat1_1, per corner

| | Before, tt | Before, ss | After, tt | After, ss |
|---|---|---|---|---|
| ngspice processes | 8 | 8 | 1 | 1 |
| runs | 395 | 402 | 341 | 362 |
| processor seconds (whole process tree before, ngspice after) | 222.3 | 245.1 | 115.2 | 102.2 |
| model loading, seconds | about 80 (8 x 10) | about 80 | 10.3 | 9.3 |
| share of model loading | 36 % | 33 % | 9 % | 9 % |
| runs in setup, hold and pulse-width bisection | 300 (76 %) | 310 (77 %) | 242 (71 %) | 262 (72 %) |
| seconds in bisection, less model loading | 97 of 145 | 121 of 180 | 45 of 105 | 39 of 93 |

The two corners took 126 s and 139 s of wall time one after another before. Each cell and corner is now one ngspice process that loads the models once, every bisection stops at 1/50 of the centre delay (it was 1/200), and a run that only decides whether a level was stored (setup, hold and pulse width) takes a longest time step of a tenth of the fastest output edge, where the delay and slew runs keep a fortieth. A tenth moved output slews by up to 4 % when it was tried on the delay runs, so it is kept to decisions. The centre, leakage and input-energy jobs now hold each state until its supply power settles, which added a few runs (see doc/manual.rst, Characterisation), and a few runs a corner find the energy tails of the arcs.

## lat4_1

| Job | tt runs | tt seconds | ss runs | ss seconds |
|---|---|---|---|---|
| model loading | | 10.0 | | 9.3 |
| centre | 8 | 15.8 | 8 | 12.0 |
| leakage | 1 | 1.9 | 1 | 1.2 |
| D arcs, one bit at a time | 200 | 189.4 | 200 | 194.6 |
| GATE arcs, four outputs a run | 25 | 97.7 | 25 | 101.7 |
| energy tails | 6 | 5.5 | 6 | 6.4 |
| input energy | 12 | 15.8 | 12 | 12.9 |
| setup and hold, D rising | 313 | 146.7 | 319 | 137.3 |
| setup and hold, D falling | 301 | 126.6 | 317 | 121.8 |
| pulse width | 54 | 49.9 | 54 | 43.9 |
| total | 920 | 659.3 | 942 | 641.1 |

A GATE edge moves all four outputs, so the GATE arcs are measured in the same runs for every bit. The stand-in first measured the D arcs and the bisections of all four bits in shared runs as well, each bit with its own D offset: 358 runs and 401 s of ngspice at tt, against 337 runs and 102 s for lat1_1, because every run moved all four bits and a run of the four times larger circuit costs about four times as much. When lat4_1 was characterised that way, signoff's arcs check failed its setup times by at least 6 % (tt) and 9 % (ss) and a Q3 fall slew by 5 %, because the D edges of several bits at once couple into gn and gp through the clocked inverters' gates. The D arcs and bisections therefore run one bit at a time, with the other bits holding, and bits 1 to 3 start their bisections from bit 0's boundary in a bracket of one resolution. lat4_1 then costs about 6.4 times lat1_1 at tt, not the 1.1 that shared runs promised.

## Projection for the ten cells

The projection takes the measured run seconds of lat1_1 and lat4_1 from the CI run above, a mean of tt and ss, and scales a cell like one of them by its device count over that cell's, which is what the stand-in showed for run cost. lat4_2 is scaled from lat4_1. The register-file and CAM bits are scaled from lat1_1 and add a table like the GATE arcs for each three-state read port, or a table like the D arcs for each compare input. The logic cells have no bisection, and one table like lat1_1's D arcs for each input, all outputs measured in the same runs. This is a benchmark projection, not a measurement of cells that are not drawn yet, and the table is what `runs/liberty_cost.py project` printed.

| Cell | Devices | Scaled from | Processor seconds, both corners | Before the change, by the same model |
|---|---|---|---|---|
| lat1_1 | 16 | measured | 217 | 467 |
| lat4_1 | 52 | measured | 1,301 | 4,156 |
| lat4_2 | 60 | lat4_1 | 1,498 | 4,771 |
| rfbit_1 | 14 | lat1_1, one read port | 249 | 516 |
| rfbit2r_1 | 18 | lat1_1, two read ports | 386 | 729 |
| cambit_1 | 18 | lat1_1, KEY and KEY_N | 310 | 611 |
| rdsel4_1 | 46 | logic, three inputs | 334 | 649 |
| wwldrv_2 | 12 | logic, two inputs | 79 | 253 |
| wwldrv_4 | 20 | logic, two inputs | 119 | 314 |
| camand4_1 | 12 | logic, four inputs | 124 | 322 |
| total | | | 4,616 | 12,788 |

On two cores that is about 2,310 s, or 38.5 minutes, against the 13 minutes that the architecture budgets for Liberty (CI section), so the shortfall is about 25 minutes. The Liberty step of that CI run took 888 s for lat1_1 and lat4_1 alone. lat4_1 and lat4_2 take 61 % of the projection, and the bisections about half of every storage cell, so the next cuts would be there: checking bits 1 to 3 at bit 0's boundary rather than bisecting them, and fewer grid points for the bisections of the multi-bit cells. The last column applies the same model to the code before the change, with eight model loads a cell and corner and a table set for each bit: about 12,800 processor seconds, or 107 minutes on two cores. R10's estimate of 21 to 41 minutes counted runs alone and took a run of a four-bit cell to cost what a run of lat1_1 costs.

## Register-file bits, measured

rfbit_1 and rfbit2r_1 were characterised by `make lib` at commit 9eaa4bd, with the two read p fingers, one ngspice process for each cell and corner on a machine with more free cores. The processor seconds are those of each ngspice process, read from build/characterise/CORNER/records.json, so they do not depend on how many processes ran at once.

| Cell | Devices | Runs, tt and ss | Processor seconds, tt | Processor seconds, ss | Both corners | Projection above |
|---|---|---|---|---|---|---|
| rfbit_1 | 18 | 347 and 352 | 92.6 | 84.7 | 177 | 249 |
| rfbit2r_1 | 26 | 383 and 395 | 217.8 | 184.0 | 402 | 386 |

The read ports cost 31 s (tt) and 26 s (ss) of rfbit_1's processor time, in 30 runs each: 25 for the opening and closing on the 5 x 5 grid and 5 for the disable delays, which are measured once a slew because the holder fixes the output. rfbit2r_1 measures each port in its own runs. The Liberty step of the clean-clone CI run at commit dfc5020 took 812 s on two cores for the four cells, with the read ports of one p finger.

cambit_1 was characterised by `make lib` on the work tree that became commit 129be75, read the same way: 450 and 469 runs, 63.8 s (tt) and 61.8 s (ss) of processor time, 126 s for both corners against the projection's 310 s. Its key arcs take 50 runs and about 14 s a corner, the data arc with the keys the other way round 50 runs and 6 s, and the key pins' capacitance and energy 20 runs and 5 s. Since the key pins' energy is held until the supply settles (runs/key_energy_check.md), the key pins' capacitance and energy take 32 and 33 runs, 11.8 s (tt) and 13.6 s (ss) of wall time, and the tails of the key arcs 2 runs and 0.5 s a corner, in a characterisation of cambit_1 alone on the work tree that became the commit that made the change, with other runs on the machine. In the same build rfbit_1 took 68.5 and 63.8 s, less than in the table above, so processor seconds move by about a quarter with what else runs on the machine. The Liberty step of the clean-clone CI run at that commit, with nothing else on cores 0 and 1, took 631 s for the five cells.

## Word-line drivers and read select, measured

wwldrv_2, wwldrv_4 and rdsel4_1 were characterised by `make lib` on the work tree of the commit that added their Liberty, with all eight cells on six cores (`taskset -c 0-5`) while other runs shared the machine. The processor seconds are those of each ngspice process, from build/characterise/CORNER/records.json.

| Cell | Devices | Runs, tt and ss | Processor seconds, tt | Processor seconds, ss | Both corners | Projection above |
|---|---|---|---|---|---|---|
| wwldrv_2 | 14 | 68 and 68 | 50 | 52 | 102 | 79 |
| wwldrv_4 | 24 | 76 and 73 | 87 | 80 | 167 | 119 |
| rdsel4_1 | 44 | 100 and 99 | 382 | 304 | 686 | 334 |

Each input of a gate is moved through every state of the other inputs in which it moves an output, all of its outputs in the same run, so a grid point costs one run for each input: 50 runs a corner for the drivers and 75 for rdsel4_1. rdsel4_1 moves up to eight outputs a run into loads of up to 63 fF, and its runs hold up to eleven edge windows (EN moves a word line in all four address states), which is why it costs twice the projection. The whole Liberty step took 1022 s of wall time on those six cores, and 2118 s (tt) and 1928 s (ss) of ngspice processor time for the eight cells. Processor seconds grow when the machine is shared (cambit_1 took 181 s at tt in this build against 64 s in the table above), so runs/ci.csv holds the figure on two free cores.
