Erbank library manual
=====================

Erbank cells are drawn in the sky130_fd_sc_hd row frame and are placed in ordinary hd rows, tapped by sky130_fd_sc_hd__tapvpwrvgnd_1. Every device is nfet_01v8_lvt or pfet_01v8 at L = 0.15 um and W = 0.42 um, and no network has more than two devices in series. The library is characterised at 0.5 V, 25 C, at the tt and ss corners.

Frame
-----

Every cell is a whole number of 0.46 um unithd sites wide and 2.72 um high. The frame is one object, ``erbank.frame.HD``, which draws the layers below and holds every number that the layouts and tests use.

.. list-table::
   :header-rows: 1

   * - Layer
     - Extent (um), x from 0 to the cell width W
   * - outline 236/0, areaid.sc 81/4
     - x 0 to W, y 0 to 2.72
   * - nwell 64/20
     - x -0.19 to W+0.19, y 1.305 to 2.91
   * - nsdm 93/44, psdm 94/20
     - y -0.19 to 1.015 and 1.355 to 2.91, full width
   * - lvtn 125/44
     - x 0.26 to W-0.26, y 0.19 to 0.97
   * - hvtp 78/44
     - y 2.34 to 2.72, full width, over no device
   * - npc 95/20
     - x 0.275 to W-0.275, y 0.88 to 1.51 and 2.155 to 2.525
   * - li1 rails
     - y -0.085 to 0.085 and 2.635 to 2.805, full width
   * - met1 rails
     - y -0.24 to 0.24 and 2.48 to 2.96, full width, mcon at x = 0.23 + 0.46k
   * - signal pins
     - li1, 67/16 with a 67/5 label

Every lvt gate lies between y = 0.37 and 0.79 um and at least 0.18 um inside the lvtn island. The island is kept off the rail so that two rows facing across VGND leave 0.38 um between their islands at any site offset (lvtn.2), and its 0.26 um side inset keeps its top corner 0.382 um from the hvtp of an hd neighbour, which starts at y = 1.25 um (lvtn.9). The hvtp band along the top meets the hvtp of hd cells in the row above and beside it, so a diagonal hd neighbour never touches Erbank's hvtp at a single point. Every p gate therefore ends at least 0.18 um below the band (hvtp.4), at y = 2.02 um.

The npc bands stop 0.275 um short of each side. hd cells draw npc up to their own side (inv_1), 0.255 um inside it (conb_1), or 5 nm past it (o32ai_2), so a band that reached the side would merge with some neighbours and leave less than 0.27 um (npc.2) to others.

Poly contacts between the rows sit with their tops at y 1.365 um or lower, and poly contacts above the p row start at y 2.255 um, because Magic keeps a poly contact 0.235 um from p diffusion. A contact above the p row is therefore out of the router's reach on met1, so no pin is placed there.

At 0.5 V the pfet_01v8 is the stronger device at equal widths (runs/inverter_trip.md gives a trip point of 0.287 V at tt and 0.295 V at ss), so both devices are drawn at the least width of 0.42 um.

Every kit cell that comes nearest to one of the frame's limits at the shared side is found by ``python -m erbank.abuts`` from the kit's GDS, and the list goes into ``library.abuts`` of signoff/erbank.toml, where `signoff` lays it beside every Erbank cell. tests/test_placements.py runs the lvtn, hvtp, implant, npc and well rules of the kit's KLayout deck on side-by-side pairs, on rows facing across VGND at offsets of 0 to 3 sites, and on hd and Erbank cells placed diagonally across VPWR.

lat1_1
------

erbank__lat1_1 is a positive-level latch: Q follows D while GATE is high and holds while GATE is low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data
   * - GATE
     - input
     - transparent while high
   * - Q
     - output
     - stored data
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and bodies, as in the hd cells

GATE drives two inverters that make the phases gn and gp. A clocked inverter drives the storage node x to !D while GATE is high. While GATE is low a second clocked inverter, fed from y = !x, closes the loop, so no feedback path is ever ratioed. Q is a separate inverter from x, so a load on Q does not disturb the loop. In each clocked inverter the data device sits next to x and the clock device next to the rail. The schematic is cells/erbank__lat1_1.cdl (16 devices).

The layout (erbank/layout/lat1_1.py) is 14 sites wide (17.517 um2), against 12 sites for the kit's dlxtp_1. From left to right it holds the output inverters, the storage stacks and the gate buffer. In the storage stacks the n and p rows share their clock columns, and D and y cross between the rows. D steps under the x contact from the n device of one column to the p device of the next, and y reaches the other two devices through li1 in the series gap and above the p row. gn and x reach their gates on met1 (two horizontal wires, as in the kit's dlxtp_1), and the gate buffer's rail reaches VPWR through met1 so that gn can cross above the p row on li1. The met1 wires are placed so that each of the D, GATE and Q pins keeps a stretch of li1 where an mcon and its met1 landing clear them by 0.14 um. blocks/allcells places and routes the cell beside the other row cells.

lat4_1
------

erbank__lat4_1 is four positive-level latches that share one gate buffer: each Qk follows Dk while GATE is high, and every bit holds while GATE is low. The kit has no multi-bit latch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D0 to D3
     - input
     - data of bits 0 to 3
   * - GATE
     - input
     - transparent while high, shared by the four bits
   * - Q0 to Q3
     - output
     - stored data of bits 0 to 3
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and bodies, as in the hd cells

The gate buffer (GATE to gn to gp) is drawn once, and each bit is lat1_1's storage, with the data device of each clocked inverter next to x, loop inverter y = !x and a separate output inverter for Qk. The schematic is cells/erbank__lat4_1.cdl (52 devices).

The layout (erbank/layout/lat4_1.py) is 35 sites wide (43.792 um2), against 30 sites for the stretch target and four dlxtp_1 at 48 sites. The four bits stand side by side at 3.62 um pitch with the buffer at the right. gn and gp run along the whole cell on two met1 lines, at y 0.38 to 0.61 um and 2.11 to 2.34 um, and each bit taps them through li lanes from its clock pads. Ten drains have a single device in their row (Q0 to Q3, y0 to y3, gn and gp), which forces five diffusion strips, and the two x gates of each bit sit at its ends, so the 30-site target was not reached. Every pin keeps a stretch of li where an mcon and its met1 landing clear the cell's met1.

A GATE edge moves every output, so the GATE arcs of the four bits are measured in the same runs, and each GATE arc carries a quarter of the whole cell's energy. A GATE edge that moves every output is then counted exactly, and one that moves a single output is counted with a quarter of the buffer's energy. The D arcs, setup and hold are measured one bit at a time, with the other bits holding, because the D edges of several bits at once couple into gn and gp through the clocked inverters' gates. With the four D inputs moving together, the setup times came out at least 6 % (tt) and 9 % (ss) shorter and a Q slew 5 % faster than with one bit moving, and signoff's arcs check failed them. Bits 1 to 3 start their bisections from bit 0's boundary.

rfbit_1 and rfbit2r_1
---------------------

erbank__rfbit_1 is a register-file bit with one write port and one read port, and erbank__rfbit2r_1 adds a second read port. The bit is written from D while WWL is high and WWL_N low, and each read port drives its shared bitline with RBL = D while its RWL is high and RWL_N low, and floats it otherwise. Exactly one driver on a bitline may be enabled at a time, because the bitline has no keeper.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - write data
   * - WWL, WWL_N
     - input
     - write word line and its complement, switched together
   * - RWL, RWL_N (RWL0, RWL0_N, RWL1, RWL1_N)
     - input
     - read word line of each port and its complement, switched together
   * - RBL (RBL0, RBL1)
     - three-state output
     - read bitline of each port
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and bodies, as in the hd cells

The storage is lat1_1's with no gate buffer and no Q: the input clocked inverter drives x = !D while WWL is high, the feedback clocked inverter closes the loop while WWL is low, and y = !x. Each read port is a tri-state inverter from x with its enable devices (RWL on the n side, RWL_N on the p side) next to RBL and its data devices next to the rails, so an off driver shows the bitline only the drains of its off enable devices. Each stack is drawn as two fingers that share the RBL drain (design review finding R13). The schematics are cells/erbank__rfbit_1.cdl (18 devices) and cells/erbank__rfbit2r_1.cdl (26 devices), with each read finger written as its own pair of devices.

rfbit_1 is 11 sites wide (13.763 um2) and rfbit2r_1 14 sites (17.517 um2), against stretch targets of 8 and 10. With the lvtn island's side inset and its gate enclosure, the outer n gates sit 0.515 um from each side, so the nine n gates of rfbit_1 need 4.19 um and the thirteen of rfbit2r_1 5.77 um before any wiring. From left to right a cell holds the loop inverter, the read ports and the storage. x runs on a met1 line at y 0.38 to 0.61 um and y on one at 2.11 to 2.34 um. The two fingers of a read port are mirrored about its RBL contact, with the data gates outside and the enable gates inside. A poly pad between the rows joins the two RWL gates, and the RBL strip steps left around the RWL contact, while a pad above the p row joins the two RWL_N gates. The loop inverter's x pad reaches over the rail to the first data gate, and each port's last data gate is tapped to the x line on met1. In rfbit2r_1 the data gates on either side of the rail between the ports share one pad and tap. The cells are drawn, extracted and signed off for drc, abutment, lvs, pex, lef and original, and the planted fault that swaps the read stack's enable and data gates is caught by lvs.

The Liberty of a register-file bit has one latch (IQ, enabled by WWL) and each RBL is a three-state output with ``three_state : "!RWL&RWL_N"`` and its capacitance measured with the driver off. signoff drives each pair switching together (``legal`` in signoff/erbank.toml), and the characteriser does the same, so every pin of a pair carries its own copy of the arcs and constraints: RBL has rising_edge arcs from WWL and falling_edge arcs from WWL_N, D has setup_falling and hold_falling against WWL and setup_rising and hold_rising against WWL_N, and WWL_N's least pulse is a fall_constraint. A timer that sees WWL_N arrive later than WWL, as it does behind wwldrv_4, therefore takes the hold at WWL_N's later edge (design review finding R9). The plan has the characteriser drive each complement a measured skew behind its pin instead, but signoff's arcs and logic runs switch each pair together, so a Liberty taken that way would fail its re-simulation, and signoff/pending lists this as a tool row. runs/word_skew.md measures the skew of wwldrv_2, wwldrv_4 and rdsel4_1 into a 32-bit word of extracted rfbit_1, and runs/hold_check.md compares the Liberty's hold with a transient of the extracted wwldrv_4 on such a word.

The read enables carry the three_state_enable and three_state_disable arcs. An enable arc starts with RBL at the other rail, held there by a switch in the deck until the port opens. A disable arc is timed on the current that the driver gives a source holding RBL at mid-supply, from the enable's 50 % point to the last time that it exceeds 20 % of its on value, and is the same at every load. Below threshold the driver's current halves for every 60 to 80 mV that the enable falls, so the driver lets go before the enable reaches mid-supply, and the disable delays are negative at every slew but the fastest. signoff does not simulate disable arcs, and runs/disable_check.md compares them with a separate simulation. The energy of a pair's edge is split in half between its two pins, and an output's enable arcs carry the energy of the port opening and closing again.

cambit_1
--------

erbank__cambit_1 is a CAM bit: a storage bit written from D while WWL is high and WWL_N low, and a static match output that compares the stored bit with a key. MATCH is high while KEY equals the stored bit, and KEY = KEY_N = 0 masks the bit, so that MATCH stays high whatever the bit holds. KEY and KEY_N are complementary or both low, never both high.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - write data
   * - WWL, WWL_N
     - input
     - write word line and its complement, switched together
   * - KEY, KEY_N
     - input
     - search key and its complement, or both low to mask the bit
   * - MATCH
     - output
     - high while KEY equals the stored bit or the bit is masked
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and bodies, as in the hd cells

.. list-table::
   :header-rows: 1

   * - KEY, KEY_N
     - MATCH
   * - 1, 0
     - the stored bit
   * - 0, 1
     - the complement of the stored bit
   * - 0, 0
     - 1 (masked)

The storage is rfbit_1's: the input clocked inverter drives x = !D while WWL is high, the feedback clocked inverter closes the loop while WWL is low, and y = !x. MATCH is the AOI22 of y, KEY_N, x and KEY, MATCH = !(y & KEY_N | x & KEY), the XNOR of the stored bit and KEY. Its n network is two stacks from MATCH to VGND, KEY_N then y and x then KEY, and its p network is (x | KEY) in series with (y | KEY_N), so no network has more than two devices in series. x and y meet the match devices only at their gates, so the key and the load on MATCH never reach the loop. The schematic is cells/erbank__cambit_1.cdl (18 devices).

The layout (erbank/layout/cambit_1.py) is 12 sites wide (15.014 um2), against 10 sites for the stretch target and 23.77 um2 for the kit's dlxtp_1 and xnor2_1. From left to right it holds rfbit_1's loop inverter, the match port in place of the read port, and rfbit_1's storage, with x and y on rfbit_1's met1 lines. With the pull-up ending on VPWR at both rails that it shares, the p row of the port holds the gates x, KEY_N, y and KEY with the contacts VPWR, pm, MATCH, pm and VPWR between and beside them, while the n row holds the two stacks side by side. KEY and KEY_N are straight columns, and MATCH is a straight li strip between the rows. x and y change rows in the two other columns. In the left one the n gate is y, which drops to its pad on met1 from the y line, and the p gate is x, joined to the loop gate by poly above the p row. In the right one the n gate is x, tapped to the x line through the series gap beside it, and the p gate is y, contacted above the p row under the y line. The two pm contacts are joined on met1 over the MATCH strip. The KEY_N column is 0.345 um from the MATCH strip, and both pins can take a via only between the x line and the pm line, so a via in line with each leaves their met1 0.08 um apart and OpenROAD finds no pin access for the cell. The KEY_N pin therefore reaches 0.23 um left of its column, toward the left split pad.

With rfbit_1's loop and storage and the lvtn inset, 10 sites leave 1.40 um for the match port and 11 sites 1.86 um. Its four p gates with a contact between each pair need 1.72 um before any wiring, and the pads of the two columns where x and y change rows, each kept 0.21 um from the loop's x pad, the KEY_N pad or the KEY column, bring the port to 2.225 um. Every pin keeps a stretch of li where an mcon and its met1 landing clear the cell's met1 by 0.14 um. The cell is drawn, extracted and signed off for drc, abutment, lvs, pex, lef and original.

The Liberty describes MATCH as ``!(IQ&KEY_N|IQ_N&KEY)``. Its arcs from WWL and WWL_N hold with KEY high and KEY_N low (``when : "KEY&!KEY_N"``), where MATCH shows the stored bit, and D has a positive arc in that state and a negative one with the keys the other way round. Each key has a negative arc of its own, taken with the other key low on the stored level at which it moves MATCH, as an input of an AOI22. A key pin's own internal_power, which has no ``when``, is the energy of its rise and of its fall on the other stored level, where MATCH stands, and each key's arc to MATCH holds the rest of the energy of an edge that moves MATCH, so that a power tool, which adds the pin's energy to every edge, counts each key edge once. No ``when`` made of pins can tell the two cases apart before a key rises, since MATCH is high in both. signoff drives the keys under ``legal = "(WWL ^ WWL_N) & !(KEY & KEY_N)"``, so both keys low (the mask) is a legal state and each key may move alone. The Verilog model gives the two data arcs as state-dependent paths.

wwldrv_2 and wwldrv_4
---------------------

erbank__wwldrv_2 and erbank__wwldrv_4 are write word-line drivers for the register-file bits, with WWL = SEL & WE and WWL_N = !(SEL & WE). wwldrv_4 has twice the output drive of wwldrv_2.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SEL
     - input
     - decoded word select
   * - WE
     - input
     - write enable
   * - WWL
     - output
     - write word line, high while SEL and WE are both high
   * - WWL_N
     - output
     - complement of WWL
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and bodies, as in the hd cells

A NAND2 of one finger per device makes nd = !(SEL & WE). WWL is an inverter of nd, and WWL_N is an inverter of ndb, a small inner inverter of nd. Each output stage has K fingers in each row (K = 2 in wwldrv_2 and 4 in wwldrv_4), and the inner inverter has one finger in wwldrv_2 and two in wwldrv_4. A bit's input pfet stays on until WWL_N rises, so the lag of WWL_N behind WWL adds to the hold time of every bit on the word line (design review finding R9). If WWL_N were an inverter of WWL, that lag would hold the delay of the loaded WWL driver and of the word line's wire. From the inner inverter it holds only the delay of ndb, which drives nothing but the K gate columns of the WWL_N stage. The schematics are cells/erbank__wwldrv_2.cdl and cells/erbank__wwldrv_4.cdl, with each finger written as its own device.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Gate columns
     - Width
     - Area (um2)
     - Width target
   * - wwldrv_2
     - 14
     - 7
     - 8 sites
     - 10.010
     - 8 sites
   * - wwldrv_4
     - 24
     - 12
     - 13 sites
     - 16.266
     - 12 sites

Every n gate has a p gate in the same column, and each row is one unbroken diffusion. The n row runs from nd at the left end through the NAND stack, the WWL fingers and the WWL_N fingers to the inner inverter, which ends the row with ndb in wwldrv_2 and with VGND in wwldrv_4. Every drain between two gates is contacted, since even the NAND's series node on the n side has nd above it on the p side, so the gates stand at the contacted pitch of 0.43 um. With the outer n gates 0.515 um from each side, as the lvtn island's inset and gate enclosure require, wwldrv_2's seven columns need 3.61 um of its 3.68 um, and wwldrv_4's twelve need 5.76 um. That is more than the 5.52 um of 12 sites, so wwldrv_4 is 13 sites wide.

The gates of each output stage are joined by a poly bar above the p row. SEL and WE are contacted between the rows, with the SEL pad 55 nm left of its gate to keep 0.21 um of poly from the WE pad. nd runs on two met1 lines, at y 0.38 to 0.61 um from the NAND's n drain to the inner inverter's gates and at y 2.11 to 2.34 um from the NAND's p drain to the WWL bar, and the two are joined on met1 over the rail column after the first WWL output. The WWL bar is contacted above that output, whose li covers its p contact with a flat pad, so that the li dropping from the bar's contact to the high line keeps 0.17 um from it. ndb runs on li above the p row from its drain to the WWL_N bar, and the rail columns that it passes reach VPWR on met1. In wwldrv_2 the ndb strip steps out past the right end, clear of the pad of the inner inverter's gate beside it. The outputs of wwldrv_4's fingers are joined on li between the rows. Every pin is a li strip 0.17 um wide with a stretch where an mcon and its met1 landing clear the cell's met1 by 0.14 um. runs/word_skew.md measures WWL_N behind WWL at the far end of a 32-bit word of extracted rfbit_1. As WWL falls, which ends a write, WWL_N rises 146 ns (tt) and 400 ns (ss) later behind wwldrv_4 and 279 ns and 671 ns later behind wwldrv_2, against 269 ns and 1117 ns for the plan's driver, whose WWL_N was an inverter of WWL. Each cell's datasheet gives both edges.

rdsel4_1
--------

erbank__rdsel4_1 is a read select for four words. RWLk is high while EN is high and A1 A0 equals k, and RWLk_N is its complement. Two cells with EN = A2 and EN = !A2 decode eight words, and for sixteen words a fifth cell with EN tied high predecodes A3 A2 into the four enables.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A0, A1
     - input
     - word address
   * - EN
     - input
     - enable, every word line low while it is low
   * - RWL0 to RWL3
     - output
     - read word lines, RWLk = EN & (A1 A0 = k)
   * - RWL0_N to RWL3_N
     - output
     - complements, RWLk_N = !RWLk
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and bodies, as in the hd cells

The address inverters make a0b and a1b. Two NAND2 gates make n0 = !(EN & a1b) and n1 = !(EN & A1), each with its EN device next to VGND. The word lines are NOR2 gates, RWL0 of n0 and A0, RWL1 of n0 and a0b, RWL2 of n1 and A0 and RWL3 of n1 and a0b, each with its address device next to the output in the pull-up, so no network has more than two devices in series. Each complement is an inverter of its word line, drawn as two fingers. The schematic is cells/erbank__rdsel4_1.cdl (44 devices).

Each word line drives the read enables of a 32-bit word, RWLk the n devices and RWLk_N the p devices, two gates a bit on each line. RWLk_N follows RWLk through its inverter, so that inverter's delay into the word is the skew of the pair, and two fingers give it twice the drive of one. The 28-site width leaves room for them. A two-finger inverter also has a rail contact on both sides, so it sits inside the diffusion of its word instead of ending it.

The layout (erbank/layout/rdsel4_1.py) is 28 sites wide (35.034 um2), which meets its 28-site target, against 51.30 um2 for the kit's four and3_1 and seven inv_1. From left to right it holds words 0 and 2, the address inverters and the NAND pair, and words 1 and 3. A word is its address column, its select column (n0 or n1) and the two fingers of its inverter. The two words of each side face each other about a shared rail contact, so each side is one diffusion strip in each row, and the cell has three diffusion breaks. Poly above the p row joins the address columns, A0 over the left words to its inverter, a0b over the right words, and A1 from its inverter to the NAND. n0 and n1 run on met1 at y 0.465 to 0.695 um and 1.695 to 1.925 um, tapped from each select column's pad at y 1.28 um. a0b runs on met1 at y 2.11 to 2.34 um from its inverter to the poly over the right words. Each word line joins its p drain at the word's outer end and its n drain beside the address column by li at y 0.855 to 1.025 um, which passes under the select pad to the input pad of the inverter.

The 22 gate columns stand 0.43 um apart where a contact lies between them, with eight wider gaps. Each inverter's output gap is 0.555 um, so that its output strip keeps 0.17 um of li from the input contact, and the gap between a select column and its inverter is 0.48 um, so that their pads keep 0.21 um of poly spacing. The diffusion breaks are 0.95 um, and the left one is 1.11 um, to fit the A0 pin between the word line and a0b strips. With the lvtn inset of 0.515 um at each side the cell needs 12.48 um, 60 nm more than 27 sites. The inputs are li pads between the rows, A0 and A1 in the breaks and EN between its two columns, and each output is a vertical li strip. An mcon and its met1 landing at y 1.19 um on any pin clear the cell's met1 by at least 0.35 um. Into a 32-bit word of extracted rfbit_1 whose bits already hold each RBL at the level that they drive, so that the opening ports move no bitline, RWL0 rises in 1.73 us (tt) and 5.42 us (ss) from 20 % to 80 %, because its NOR2 pulls up through two single p fingers in series, and RWL0_N falls 1.47 us and 5.42 us behind it (runs/word_skew.md). A read that moves RBL, the ordinary read, was not run, and its word-line edges and skew can differ from these. The read of a 1, which the p devices of the port make, waits for RWL0_N. Both stay well within the proof block's 40 us read phase, but a NOR2 of two fingers would shorten them at the cost of about eight more sites.

Margin benches
--------------

Every storage cell has three margin benches and every gate (wwldrv_2, wwldrv_4 and rdsel4_1) has two, run by ``signoff`` on the extracted netlist at tt and ss (erbank/benches, ``python -m erbank.benches BENCH CELL``). Their figures are judged by the rows of signoff/erbank.limits.toml and stated in each cell's datasheet in doc/cells/.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figure
   * - hold_CELL
     - The loop is cut at the storage node x in a copy of the netlist, so that the clocked inverters drive x and the loop and output inverters sense a separate node. With GATE low, each half's transfer curve is swept at DC for both D levels, and the smaller lobe of the butterfly (the largest square) gives the margin of the worst bit. The tt row is also run in 30 mismatch samples.
     - snm_pct, of the supply
   * - write_CELL
     - GATE pulses of a bisected width write 1 over a stored 0 and then 0 over it, with D set one input slew before the pulse. Before each write GATE has been low for at least one 40 us phase of the proof block, so that each write meets a latch that has been holding. A write passes when x and Q end within 10 % of their rails after GATE has fallen. The input slew and load are the centre of the cell's delay tables at that corner.
     - pulse_ns, judged at ss
   * - bitline_CELL
     - Sixteen extracted register-file bits share RBL over 43.52 um of met2 (sixteen rows), drawn as a distributed RC line with the kit's nominal met2 figures, and RBL drives the kit's inv_1. One bit is read while fifteen are off and hold the opposite data, with the bitline starting at the opposite rail. rfbit2r_1 runs each port.
     - read_ns (RWL rise to RBL at 50 %) and level_pct (settled RBL from its rail), worst over data
   * - vmin_CELL
     - From 0.500 V down to 0.250 V in 25 mV steps, the hold margin must be at least 20 % of the supply and a 40 us write pulse (the proof block's phase), each after GATE has been low for one such phase, must write both levels. A register-file bit's read must also leave RBL within 10 % of its rail at the end of a 40 us phase. The scan stops at the first supply that fails.
     - vmin_mv, the lowest supply from which every higher one passes
   * - noise_CELL
     - For a gate, each input is swept at DC from 0 to the supply in every state of the other inputs in which it moves an output, and every output that it moves is read. VIL and VIH are the inputs at which the gain passes unity, and the outputs there give VOH and VOL (VOL and VOH where the output follows the input). NML is VIL − VOL and NMH is VOH − VIH.
     - nm_pct, the least NML or NMH of every curve, of the supply
   * - vmin_CELL of a gate
     - From 0.500 V down to 0.250 V in 25 mV steps, the noise margin must be at least 20 % of the supply, and a transient that takes every rise and fall of every input in every state of the others, one 40 us phase each, must leave every output within 10 % of its rail at the end of each phase. The scan stops at the first supply that fails.
     - vmin_mv, the lowest supply from which every higher one passes

The register-file bits are written on WWL with WWL_N as its exact complement, and read on RWL with RWL_N likewise. The write check reads the bit's RBL with the port enabled, and the hold margin is the worst of every port on and every port off with its bitline at either rail. The write and bitline benches take the input slew and load from the centre of each cell's own delay tables. Both reads meet the limits in the sign-off run of commit 129be75, worst of both cells and every port: a 1 reads in 362 ns at tt and 1.29 us at ss, and a 0 in 244 ns and 1.50 us. runs/bitline_check.md compares the bitline capacitance of the bench, 24.1 fF, with a hand calculation from the kit's junction, overlap and wire figures, 25.0 fF.

The CAM bit is written with KEY high and KEY_N low, so that MATCH shows the stored bit and the write check reads it, and its hold margin is the worst of KEY high, KEY low and both low. Its write and vmin benches take the input slew and load from the centre of its own delay tables. Its write path is rfbit_1's, and its shortest write pulse at ss (1.63 us) misses the 500 ns limit as the register-file bits do.

In the sign-off run that the datasheets quote, lat1_1's vmin scan at tt reaches the bottom of its range, so 250 mV is an upper bound there, while lat4_1's write of a 1 fails at 0.250 V, which sets its minimum at tt to 275 mV. At ss the write sets both minima, 350 mV for lat1_1 and 375 mV for lat4_1. runs/snm_check.md compares the butterfly margin of lat1_1 at tt with a closed-loop method that uses series noise sources, and the two agree within 0.02 % of the supply.

The gates are judged by their transfer curves and by a walk into a real load. A curve whose gain crosses unity other than once each way fails the bench, as does one that moves against the gate's function. Each input is first swept in 50 steps across the supply, and then in steps of a 500th of the supply (1 mV at 0.5 V) over the stretch where some output moves by at least half the input's step, widened by one coarse step at each side, because every DC point of rdsel4_1 costs about 25 Newton iterations in the benches' ngspice sessions, which set ngbehavior=hsa. Below the top supply of the vmin scan, each input is swept finely around the unity-gain points of the supply above, scaled to the new supply, and across the whole supply again where that stretch does not end flat. The walk is an Eulerian circuit of the cube of input levels (Hierholzer's algorithm), so a gate of n inputs gets n × 2^n edges. Its input edges have the centre slew of the gate's own delay tables. Each output drives a 32-bit word of rfbit_1, the pin that it drives being a table in erbank/benches/logic.py (WWL to WWL, WWL_N to WWL_N, RWLk to RWL and RWLk_N to RWL_N). The word is 32 times that pin's input capacitance from the same Liberty, spread along 161.92 um of met1 0.14 um wide (32 bits of 11 sites) with 0.893 ohm and 84.75 aF per um from the nominal extraction figures of the kit's Magic technology file, in four pi sections. Each output is judged at the far end of its word. runs/noise_check.md compares the bench's unity-gain points with a separate deck of ngspice measures.

Characterisation
----------------

The Liberty files lib/erbank__tt_025C_0v50.lib and lib/erbank__ss_025C_0v50.lib are written by ``python -m erbank.characterise`` (``make lib``) from the netlist that ``signoff extract`` writes, with the kit's combined models and the simulator options of signoff/erbank.toml. Each cell is simulated at each corner in one ngspice process, which loads the models once and runs every measurement of the cell in turn. Delays are taken from 50 % to 50 % and slews from 20 % to 80 %, with straight input ramps. The 5 x 5 delay tables are centred on the cell driving four of its own D inputs with the slew that it makes there. Setup, hold and minimum pulse width come from bisections on the stored value over 3 x 3 (or 3) input slews, and every bisection stops at 1/50 of the centre delay. A GATE edge of a multi-bit latch is measured on every output in the same run, while each D input is measured and bisected with the other bits holding.

Energy is stated so that a power tool, which adds an input pin's internal_power to that of every arc that the same edge moves, counts each event once.

.. list-table::
   :header-rows: 1

   * - Group
     - Counted for
     - tt centre (fJ, rise / fall)
   * - D to Q arc
     - a D edge that moves Q while GATE is high
     - 0.888 / 1.211
   * - GATE to Q arc
     - a GATE rise that moves Q
     - 1.646 / 1.771
   * - GATE pin, when D&Q
     - a GATE edge that leaves Q at 1
     - 0.632 / 0.895
   * - GATE pin, when !D&!Q
     - a GATE edge that leaves Q at 0
     - 0.668 / 0.890
   * - D pin, when !GATE&Q
     - a D edge while the latch holds 1
     - -0.148 / 0.195
   * - D pin, when !GATE&!Q
     - a D edge while the latch holds 0
     - -0.069 / 0.102

The arc energies leave out the load's C x V^2. At 0.5 V the node between the two off devices of a clocked inverter drifts for milliseconds after D moves with GATE low (about 2.5 ms at tt, 25 C, before the supply power is within 0.2 % of its leakage), so every energy is measured until the supply power has settled at the leakage of the state that follows. The arc tables are measured in a shorter window for their delays, and the tail after that window, found once at the centre of the grid, is added to every point. A key edge of the CAM bit is held until the power settles at the standing power of the state that it leads to, taken at the end of a hold in that state: at ss, after KEY_N falls on a stored 0, the supply power stays about 2 % below the masked state's for about 6 ms before it climbs to it, and runs/key_energy_check.md compares every key edge with a separate simulation. The supply charge is integrated by ngspice itself (an XSPICE integrator on each supply), so that long time steps in the holds cost no accuracy. A D cycle with GATE low then costs 0.033 fJ with Q at 0 and 0.047 fJ with Q at 1, which is why the input pins' energies are stated for each stored level. The figures above are from the Liberty that ``make lib`` wrote for this commit, and runs/energy_check.md compares them with a separate simulation of whole GATE and D cycles, which agrees within 3.1 % on every cycle and within 1.5 % on every edge.

The word-line drivers and the read select are combinational, and erbank/gates.py gives the function of each output. Each input is moved up and down in one run through every state of the other inputs in which it moves an output, and every output that it moves is measured in that run. An edge that moves several outputs shares the cell's energy among them, less the C x V^2 of each load that it charges. At each grid point an arc takes the delay, slew and energy of its slowest state, and an input that moves an output in both senses gets a timing group for each sense with its states as the ``when``. In these three cells every arc has exactly one such state, so every arc is unate and has no ``when``. Leakage is stated in every input state. An input's own energy is taken in the states in which it moves no output, each edge held until the supply power stands still, because the series node of a NAND2 that an edge turns off drifts for milliseconds. The drivers' tables are centred on 7 fF rather than on four of their own inputs, so that they reach 63 fF, past the 55 fF of a 32-bit word line of rfbit_1 (runs/word_skew.md).

blocks/allcells
---------------

blocks/allcells is the library's placed and routed block, the [routed] block of signoff/erbank.toml. It holds every drawn row cell in hd rows beside hd gates: a 4-word by 2-bit 1W1R file of rfbit_1 with its rdsel4_1 decoders and wwldrv_4 drivers, one 2-bit 1W2R word of rfbit2r_1 written through a wwldrv_2, a 4-word by 2-bit CAM of cambit_1, one lat4_1 and two lat1_1 on a shared gate. Its netlist, blocks/allcells/allcells.v, is structural Verilog written by ``python -m erbank.blocks write allcells``. The generator evaluates the hd gates, Erbank's gates (with the functions of erbank/gates.py) and the hd conb_1 tie cell, and refuses a netlist in which, at some level of the inputs that reach them, a bitline has no enabled driver or more than one, a read or write enable pair is not complementary or not set, or a CAM bit has KEY and KEY_N both high.

The file's write address is decoded by one rdsel4_1 (A0 = WA0, A1 = WA1) and its read address by another (A0 = RA0, A1 = RA1). One hd conb_1 ties the EN of both high, so exactly one word is selected at every read address and each bitline of the file always has exactly one driver. Word k is written through its own wwldrv_4, whose SEL is the write decoder's RWLk and whose WE is WE, and the read decoder's RWLk and RWLk_N go straight to the word's RWL and RWL_N. The write decoder's complements are left open. Every WWL_N and RWL_N therefore comes from an Erbank cell, and WWL_N lags WWL only by the delay of the driver's inner inverter (see wwldrv_2 and wwldrv_4).

The 1W2R word is written through a wwldrv_2 with SEL tied high and WE on PWE. The two read ports of a bit share one bitline, and a third rdsel4_1 selects the port, with A0 = PS, A1 tied low by the conb_1 and EN tied high. Its RWL0 and RWL0_N enable port 0 while PS is low, its RWL1 and RWL1_N enable port 1 while PS is high, and its other outputs are left open. Every bitline reaches its output through an hd buf_1.

The CAM shares the file's write address decoder and write data. CAM word k is written through its own wwldrv_4, whose SEL is the write decoder's RWLk and whose WE is CWE. Each key bit is made by an inv_1 and two nor2_1, KEY = SKi & !SMi and KEY_N = !SKi & !SMi, so SMi high masks bit i and the two keys are never high together. Until camand4_1 is built, the match of a word is the hd and2_1 of its two bits' MATCH outputs, and reaches MATCHk directly.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - WE, WA0, WA1
     - input
     - write enable of the file, and write address of the file and the CAM
   * - WD0, WD1
     - input
     - write data of the file, the CAM and the 1W2R word
   * - RA0, RA1
     - input
     - read address of the file
   * - RD0, RD1
     - output
     - read data of the file
   * - PWE
     - input
     - write enable of the 1W2R word (WE of its wwldrv_2)
   * - PS
     - input
     - read port select of the 1W2R word
   * - PD0, PD1
     - output
     - read data of the 1W2R word
   * - CWE
     - input
     - write enable of the CAM
   * - SK0, SK1
     - input
     - search key
   * - SM0, SM1
     - input
     - search mask, high to leave the bit out of the compare
   * - MATCH0 to MATCH3
     - output
     - MATCHk is high while CAM word k equals the search key in every bit that is not masked
   * - LG
     - input
     - gate of the latches, transparent while high
   * - LD0 to LD5, LQ0 to LQ5
     - input, output
     - latch data, bits 0 to 3 in lat4_1 and bits 4 and 5 in lat1_1

``make blocks`` runs blocks/pnr.tcl in OpenROAD on two threads and streams the GDS with def2stream.py of OpenROAD-flow-scripts over the kit's hd GDS and build/gds. The script reads the sky130hd platform's technology and cell LEF, Erbank's LEF and Erbank's tt Liberty. No hd Liberty at 0.5 V exists yet and the kit's 1.8 V Liberty is never mixed with Erbank's, so no step needs timing. There is no synthesis, clock tree or repair (design review finding R2).

.. list-table::
   :header-rows: 1

   * - Step
     - Setting
   * - floorplan
     - die 100.28 by 59.84 um, 18 unithd rows, so that the platform's met4 and met5 straps fit
   * - taps and power
     - the platform's tapcell.tcl (tapvpwrvgnd_1 every 14 um) and pdn.tcl
   * - placement
     - global placement at a target density of 0.5, pins on met2 and met3, detailed placement
   * - routing
     - met1 to met5, at most 64 detailed routing iterations with seed 1; a violation left after routing fails the step
   * - fill
     - hd decap and fill cells, then every rail and body pin joined to VDD and VSS

The routed block holds the 48 cells of the netlist, 60 taps and 327 decap and fill cells, and the same inputs give the same DEF. signoff's routed check passes KLayout's and Magic's DRC and LVS (1382 devices) on it. tests/test_blocks.py checks that the routed DEF holds exactly the netlist's cells and connections besides taps, fill and decap, that every read enable pair comes from the read or port rdsel4_1, that the read decoding enables exactly one driver on each bitline for every level of RA0, RA1 and PS, that each write address raises exactly one word line of the file or the CAM, and that the keys follow SK and SM with KEY and KEY_N never both high. A planted netlist with both keys of a CAM bit high at SK = 1, SM = 0 (tests/cases/blocks/keys_both_high.v) must be refused by the generator, and is. So must copies of the netlist with the read decoder's EN tied low, with two words on one read line, with an input of a decoder or a word-line driver left open, and with the 1W2R word's driver replaced by a cell whose function is not known, and they are. tests/test_allcells_sim.py simulates the netlist in Icarus Verilog with Erbank's models and the kit's functional hd models. The testbench (tests/cases/blocks/allcells_tb.v) writes both levels into every bit, reads every word of the file and the 1W2R word on both ports, checks that the latches pass data while LG is high and hold it while LG is low, and flags a bitline that is x or z while a read is open. It writes the CAM four times, so that each bit of any two words differs at some point and no CAM word equals the file's word while the file is read, and after each write searches with all 16 combinations of key and mask and checks every MATCHk against a model. The searches cover an exact match, a mismatch in either bit or both, a masked bit that makes a mismatching word match, and both bits masked. Erbank's models come from verilog/, and from cells/ for a cell whose Verilog view is not built yet. Copies of the netlist with two words on one read line, with the read decoder's EN tied low, with both ports of a 1W2R bit enabled at once, with a file word's driver on another address, with the 1W2R word's driver never selected, with a latch on the wrong gate, with KEY and KEY_N of a CAM bit swapped, with a CAM bit on another word line and with a match AND on another word's bit must fail it, and do.
