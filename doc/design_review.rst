Design review
=============

The table keeps the findings against the plan of the library (the Erbank architecture). Rows R1 to R9 are the findings of Design review of the plan, each a failing case worked by hand through the plan, and the plan carries their fixes. Rows S1 to S3 are cases 1 to 3 of Cases from a second review of the plan, which were found by reading and were not simulated there. Their severities are set here, and S2 and S3 were shown on the plan by the planted placements named below. Rows R10 to R13 are the findings of Review of the changed plan, in Design review of the plan, made after lat1_1 was built.

Only lat1_1, lat4_1, rfbit_1 and rfbit2r_1 are drawn, so many of the tests and runs named below do not exist yet. Each such row says so and names what will cover it. Parts that are not built yet also stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * -
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Supply search at tt, 25 C. With the operands preset by .ic and the read addresses applied at t = 0, the operating point already holds 0xFF + 0x01, so the 25.1 us carry chain is never timed and the search passes about 50 to 100 mV too low. Opening in the write phase with the WE latch unset can overwrite operands.
     - high
     - Cycle 0 settles 0xFF + 0x00 with WE preset to 0, and cycle 1 moves only RA1, so the carry ripples through all eight stages. Every cycle's result differs from the one before. The RA, WA, WE and sum latches are preset, and a pass at the bottom of the range is a failed search. S1 changes the start state again.
     - No test runs yet. Tests of erbank/vmin.py will check the program's expected values, and a run of the block at tt, 0.400 V must fail.
   * - R2
     - OpenROAD-flow-scripts on blocks/proof. Yosys's Liberty reader ignores three_state, so eight rfbit2r_1 on one RBL stop synthesis on conflicting drivers. repair_design finds no buffer in the Erbank and hd_lowv Liberty (RSZ-0022), and clock tree synthesis would put hd buffers in the clock.
     - high
     - Structural Verilog, placed and routed by the project's own OpenROAD script with no synthesis, no clock tree and no repair. The GDS is streamed by def2stream.
     - blocks/allcells is placed and routed by blocks/pnr.tcl. tests/test_blocks.py checks that its routed DEF holds exactly the structural netlist's cells and connections plus taps, fill and decap, and planted DEFs with a cell added, missing or changed must be caught, and are. signoff's routed check passes DRC (KLayout and Magic) and LVS on it. blocks/proof is not built yet.
   * - R3
     - Bitline read at ss, 0.5 V, sixteen words. About 18 to 22 fF of bitline on a two-device stack of 0.42 um devices gives about 1.2 us to fall, and wider devices add drain capacitance as fast as current, so 500 ns cannot be met at any width.
     - high
     - Read limit of 500 ns at tt and 2 us at ss, against the block's 40 us read phase, with 1 us at ss as a stretch row.
     - The benches bitline_rfbit_1 and bitline_rfbit2r_1 in signoff's spec check, and runs/bitline_check.md, whose hand calculation of the bitline capacitance (25.0 fF) is within 4.0 % of the bench's netlist (24.1 fF). In the sign-off run of commit 129be75 both reads meet both limits, worst of both cells and every port: a 0 in 244 ns at tt and 1.50 us at ss and a 1 in 362 ns and 1.29 us.
   * - R4
     - Cell minimum supply of 450 mV. If it must also meet the 0.5 V timing rows, a write and a read at ss, 0.45 V each take about 1 us, and every storage cell fails.
     - high
     - The minimum supply is set by the margins alone: a hold noise margin of 20 % of that supply, a write and a read that complete within the block's 40 us phase, a settled bitline within 10 % of its rail and a logic noise margin of 20 %.
     - The vmin_CELL benches in signoff's spec check, on every drawn cell. Each write meets a latch that has held for one 40 us phase, and lat1_1 and lat4_1 reach 350 mV and 375 mV at ss and 250 mV or lower and 275 mV at tt. tests/test_write_after_hold.py writes lat1_1 at ss after a held phase in a plain deck, failing at 0.325 V and passing at 0.350 V, and tests/test_benches_search.py has a case just above and one just below a cell's minimum. The benches of lat4_2 and camand4_1 are not built yet.
   * - R5
     - CI on two cores. The planned steps add to 57 minutes before the block's drc, lvs and pex, and kind analog also runs the search bench at ff, which brings the run to about 77 minutes.
     - high
     - The CI search range is 0.400 to 0.700 V (13 supplies and one repeat a corner). The bench exits at once at ff with a printed reason, and `make vmin` judges ff. Setup and hold use 3 x 3 grids, and each step is budgeted as its run count times measured seconds.
     - runs/ci.csv from ``taskset -c 0,1 bash .ci/run``, which writes each step's seconds and ngspice decks. With the five central cells characterised, blocks/allcells placed and routed inside the sign-off step and the five cells signed off, the clean-clone run at commit 129be75, with nothing else on cores 0 and 1, took 25 minutes: 631 s of Liberty, 714 s of sign-off and 150 s of tests. Sign-off stays over the 10 minutes budgeted for it, a finding for the next review. With wwldrv_2, wwldrv_4 and rdsel4_1 added, the clean-clone run at commit bf1440f took 67 minutes, over the specification's 60: 2118 s of Liberty for eight cells, 1614 s of sign-off and 246 s of tests. Other work shared the machine during that run, but a later Liberty step on two free cores gave each cell the same ngspice seconds, so the overrun comes from the library and not from the shared machine. The Liberty step must be cut before more cells join CI. The search and the later cells are not in it yet.
   * - R6
     - lat4_1 in 28 sites and rdsel4_1 in 24. With the least contacted pitch, series pitch, diffusion breaks and side keep-outs, their devices need about 12.99 um and 12.49 um.
     - low
     - Width targets of 30 and 28 sites, as stretch rows.
     - signoff's CELL.area_um2 against the stretch row area_lat4_1: lat4_1 was drawn in 35 sites, so the 30-site row is missed and stands in signoff/pending. rdsel4_1 was drawn in 28 sites (35.034 um2 by its LEF size), which meets its row, and the same layout would need 12.48 um, 60 nm more than 27 sites.
   * - R7
     - blocks/allcells as first listed holds no rfbit2r_1 and no wwldrv_2, so signoff's routed check fails on those two cells.
     - medium
     - One 1W2R word written through wwldrv_2 is added to blocks/allcells.
     - signoff's routed check finds every drawn row cell in blocks/allcells, among them the 1W2R word and the wwldrv_2 that writes it.
   * - R8
     - An Erbank cell beside any hd cell. The hd hvtp reaches the shared side from y = 1.25 um, so the process rule lvtn.9 (0.38 um from lvtn to hvtp) fails for an lvtn top above 0.92 um. The deck that signoff runs does not hold lvtn.9 as a layer spacing.
     - medium
     - The plan capped the lvtn top at 0.92 um with a 0.19 um side inset. S2 replaces this with an island whose corner at x = 0.26, y = 0.97 um lies 0.382 um from the hd hvtp corner at x = 0, y = 1.25 um. A project DRC test runs the lvtn rules of the kit's sky130A.lydrc on every cell and on signoff's abutment array.
     - tests/test_placements.py runs the lvtn, hvtp, implant, npc and well rules of the kit's sky130A.lydrc on every Erbank cell beside itself and beside every kit cell that erbank/abuts.py picks, in every flip. A planted frame with its lvtn top at 1.0 um must be flagged for lvtn.9, and is. tests/test_lvtn.py runs the lvtn rules (lvtn.3a, 3b, 4b, 9 and 13 among them) on every cell alone and on signoff's abutment array, and copies of lat1_1 with the island drawn up to 1.0 um and 0.975 um beside inv_1 must be flagged for lvtn.9, and are.
   * - R9
     - rfbit_1 on a 32-bit word at ss, 0.5 V. WWL_N lags WWL by about 0.57 us, and while it lags the input pfet is still on and the feedback nfet still off, so data that falls after WWL falls overwrites a stored 0. A hold measured with ideal complementary inputs understates this by up to 0.5 us.
     - medium
     - WWL and WWL_N, RWL and RWL_N, and KEY and KEY_N are characterised as pairs with the driver skew measured into 32 bits. Hold is taken at the later edge, and the datasheet states the skew.
     - signoff drives each pair switching together, so the characteriser does too, and every pin of a pair carries its own arcs and constraints. A timer then takes the hold against WWL_N at its later arrival. A Liberty taken with the complement lagging would fail signoff's re-simulation, which is listed as a tool row in signoff/pending. runs/word_skew.md measures the extracted wwldrv_4 on 32 extracted rfbit_1: WWL_N rises 400 ns (ss) and 146 ns (tt) after WWL falls, against 1.12 us and 0.27 us for the plan's driver, whose WWL_N was an inverter of WWL, and a hand calculation of rdsel4_1's RWL0_N lies within 10 % of its simulated skew. The datasheets state the skews. runs/hold_check.md compares the Liberty's hold against WWL_N with a transient of the extracted wwldrv_4 on 32 extracted bits. The hold of D falling is 111 ns (ss) and 19 ns (tt) longer in the transient than in the Liberty, and at tt the Liberty's hold of D rising is 141 ns longer than the transient's, past the check's tolerance, so the check fails and is listed in signoff/pending. KEY and KEY_N of cambit_1 are not a switching pair: both low masks the bit, so signoff's ``legal`` lets each key move alone, and the Liberty gives each key its own arc with the other low, which a timer applies at each key's own arrival.
   * - S1
     - Supply search at tt, 25 C. The program ripples only rising carries (about 14 us at 0.5 V), while eight falling carries take 25.1 us. At 0.475 V the rising ripple takes about 26 us and passes, but a falling one takes about 48 us and misses the 40 us phase, so search and sweep agree on 475 mV although the add first meets the clock at 500 mV.
     - high
     - The RA latches start at R0 and R1, and SUM and COUT are preset to 0x00 and 1. Cycle 0 then moves only RA1 to R5, and the carry falls through all eight stages at no extra run time.
     - No test runs yet, because the supply search is not built. Its tests in erbank/vmin.py and the search at tt will cover it, and the case stands in signoff/pending.
   * - S2
     - Two Erbank cells facing each other across VGND. A 0.42 um lvt gate with its top at 0.74 um starts at 0.32 um, so the two lvtn shapes are at most 0.28 um apart, against 0.38 um (lvtn.2). Joined at the rail with the sides offset by one site, they leave a 0.08 um neck. Extended to y = -0.19 um, lvtn comes 0.045 um from an hd gate in the facing row, where lvtn.3a needs 0.18 um.
     - high
     - lvtn is an island from y = 0.19 to 0.97 um, inset 0.26 um at the sides, and every lvt gate lies between y = 0.37 and 0.79 um (0.42 um fingers). Facing islands are then 0.38 um apart.
     - tests/test_placements.py, with rows facing across VGND at offsets of 0 to 3 sites, Erbank against Erbank and Erbank against the picked kit cells. Frames planted with the plan's lvtn, stopping 0.14 um above the rail or reaching it, are flagged for lvtn.2 at no offset and for lvtn.1 at a one-site offset, which shows the case on the plan.
   * - S3
     - Two rows sharing VPWR. In the lower row an hd cell ends at x = 0 and an Erbank cell follows, and in the upper row an Erbank cell ends at x = 0 and an hd cell follows. The hd hvtp reaches the cell side and top and Erbank draws none, so the two hvtp areas touch at one point, where the kit needs 0.38 um of width or spacing. A side-by-side pair never shows this, and a routed block shows it only for some placements.
     - medium
     - An hvtp band 0.38 um high along the top of every Erbank cell (y = 2.34 to 2.72 um), with every p gate at least 0.18 um below it.
     - tests/test_placements.py, with this diagonal placement for every picked kit cell in every flip. A copy of lat1_1 without the band must be flagged for hvtp.1, and is.
   * - R10
     - Liberty of ten cells at two corners. Each D pin of a four-bit latch needs its own tables and setup and hold bisection, so lat4_1 and lat4_2 would each cost about 3.6 times lat1_1, and 164 processes a corner would spend 740 core-s loading models. The ten cells would take 21 to 41 minutes on two cores against a 10 minute budget, and CI 65 to 85 minutes.
     - high
     - The models load once per cell and corner, every bisection stops at a fixed share of the centre delay, an input edge is measured on every output that it moves in the same run, and the bits of a multi-bit latch bisect their setup and hold in one transient, each with its own data offset. Liberty is budgeted at 13 minutes.
     - runs/liberty_cost.md, which gives the processes, runs and ngspice seconds of lat1_1 and lat4_1 at both corners, before and after the change, and a projection for the ten cells of about 38.5 minutes on two cores, 25 minutes over the budget. Shared D edges and bisections were tried and dropped, because the D edges of several bits at once move gn and gp, and signoff's arcs check failed lat4_1's setup by 6 % to 9 % and a slew by 5 %. GATE edges are still measured on every output in one run. runs/ci.csv gives the Liberty step of CI on two cores.
   * - R11
     - Supply search cost. 158 s x (2,200 / 3,040) x (320 / 400 us) gives 92 s a supply, so one corner of 14 runs takes 21 minutes against 14, and CI reaches 62 minutes even if every other step holds.
     - medium
     - Each supply's run ends at its first failed check, and the CI ranges are 0.400 to 0.600 V at tt and 0.500 to 0.700 V at ss, nine supplies each, about 11 minutes a corner. The wide range stays in ``make vmin``.
     - No test runs yet, because the supply search is not built. The search will record the count and seconds of its runs, and runs/ci.csv its step.
   * - R12
     - The race at the CLK rise. WWL falls at the fifth Erbank stage after CLK and WWL_N rises at the sixth, while new write data also leaves lat4_1 at the sixth and is held back only by the hd mux2_1. Between the WWL fall and the WWL_N rise, D falling clears a bit just written 1, and the program never moved D down at that moment, so a block that loses the race passed every check.
     - medium
     - Cycle 2 writes the sum 0xFF into R0, an operand, so the adder moves to 0xFF + 0xFF during the write and bit 0 of the write data falls at the next rise. Cycle 3 reads R0 + R1, and a lost race gives 0xFF, 0 in place of 0x00, 1.
     - No test runs yet, because the supply search is not built. A test of erbank/vmin.py's program table, and a run of the block with the write data path shortened by a patch that must fail cycle 3.
   * - R13
     - A read driver of one 0.42 um finger a row on sixteen words. The read is at least 2.8 times lat1_1's D to Q, about 2.6 us at ss against the locked 2 us. A schematic bench of sixteen drivers read a 0 in 2.17 us at ss with one n finger.
     - high
     - Both stacks of the read inverter are drawn as two parallel fingers that share the RBL drain (a 0 in 1.26 us at ss in the same bench). The p stack was first drawn as one finger, with which that bench read a 1 in 0.48 us at ss.
     - The benches bitline_rfbit_1 and bitline_rfbit2r_1 on the extracted cells. Through the single p finger a 1 took 2.10 us at ss, not the 0.48 us of the plan's bench, and missed the 2 us limit. With two p fingers it reads in 1.29 us, and a 0 in 1.50 us, against 1.34 us before the second p finger added 2.8 fF to the bitline (sign-off run of commit 129be75).
