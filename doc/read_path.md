# Read path

This note covers the read path of hs_sram16x16. The column periphery, the replica bitline with its trim and detector, and the word-line paths were first written as hand-written schematics and sized by the read-path study at five corners. The replica path, the word-line paths and the bitline padding are now drawn to those schematics, and the last part of this note compares the drawn cells with them. The precharge, write driver, sense amplifier and output latch are drawn in later steps, to the same schematics, so a size that changes later changes here first.

## How a read works

The controller raises PCHB, which turns off the precharge, and then WLEN. hs_wlen_buffer drives one net, WLI, from WLEN. WLI is the replica word line, and it is also the third input of every row driver's NAND3. The addressed row driver therefore raises its word line one NAND3 and one inverter after the replica word line rises. That delay is the lead.

Seven replica cells discharge the replica bitline RBL. RBL carries the same wire and the same number of cells as a bit column, plus one hs_bl_pad and the trim load that TRIM[2:0] switches on. When RBL has fallen far enough, the detector's output DET rises. SE is DET gated by PCHB, through a NAND2 and a large inverter that drives the 16 sense amplifier tails, and DONE is DET through two inverters. The sense amplifiers latch the split on BL and BLB, and the output latches load the result while SE is high and WE is low.

The controller then drops WLEN and, a clock later, PCHB. The precharge restores every bitline and RBL, DET falls, SE falls with PCHB, and the sense amplifiers' reset devices pull both latch nodes to VDD.

A write runs the same way with WE high. The write drivers take WLW, the second branch of hs_wlen_buffer, so they pull BL or BLB down while WLEN is high and let go when it falls. The replica path therefore sets the write pulse too, and the controller keeps WE high until DONE has fallen.

The replica path tracks the bitline because both discharge as cell current over capacitance. A bitline of C_bl and a replica bitline of C_rbl with k cells give

    split = dV_det C_rbl / (k C_bl) + slew (t_untracked - t_lead)

where dV_det is how far RBL has fallen when DET crosses half the supply, t_untracked is the time from DET to SE, and t_lead is the lead. The first term is the tracked part. The second is what the gate delays leave over, and the lead is there to make it small.

## Cells

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um unless the table says otherwise. Sizes are W in um.

| Cell | Devices |
|---|---|
| hs_precharge | PMOS 1.0 from VDD to BL and to BLB, and an equaliser PMOS 1.0 between them, all on PCHB |
| hs_write_driver | stacks of WLEN, WE and data NMOS, each 4.0 in two fingers, on BL (data gate DB) and on BLB (data gate D), and an inverter for DB. D high pulls BLB low and writes a 1 |
| hs_sense_amp | isolation PMOS 0.5 on SE, cross-coupled PMOS 0.5, NMOS pair 1.0 / 0.26 in two fingers with a dummy 0.5 / 0.26 at each end, tail NMOS 1.0 on SE, reset PMOS 0.5 on both latch nodes |
| hs_out_latch | an inverter on each latch node, NAND3 set and reset gates of SE, the inverse of WE and the inverted latch node, a NAND2 set-reset latch and a DOUT inverter of 1.0 / 2.0 |
| hs_replica | the bitcell with QB tied to VDD, so that its own pull-down holds Q low and carries the read current |
| hs_replica_trim | 1, 2 and 4 units on TRIM0, TRIM1 and TRIM2, each unit a PMOS switch 1.0 in series with an NMOS gate capacitor 1.0 / 1.35, and a fixed NMOS gate capacitor 1.0 / 0.30 on RBL |
| hs_rbl_detect | detector inverter PMOS 4.0 and NMOS 0.5, NAND2 of DET and PCHB (NMOS 2.0, PMOS 1.0), SE inverter NMOS 5.0 and PMOS 14.0, each in five fingers, DONE buffer of two inverters |
| hs_wlen_buffer | input inverter 1.0 / 2.0, then two inverters 2.0 / 4.0 in parallel, one driving WLI and one driving WLW for the write drivers, every device in two fingers |
| hs_row_driver | NAND3 with NMOS 0.6 and PMOS 0.5, then a word-line inverter 1.0 / 2.0 in two and four fingers |
| hs_bl_pad | one NMOS gate capacitor 4.0 / 2.3 in two fingers from the bitline to VSS, about 120 fF |

Three choices differ from the plain reading of the plan, and each has a reason.

- The sense amplifier's reset devices take PCHB, not SE, as their gate. While SE is low the isolation gates are open, so a device that pulls a latch node up whenever SE is low also pulls the bitline up through the whole read. PCHB is low only while SE is low, because SE is gated by PCHB, so the reset is on exactly during precharge.
- The replica cell has QB tied to VDD rather than Q tied to VSS. With Q wired to VSS the pull-down would leave the current path, and the replica cell would draw the current of the access device alone. The design review's runs put that at 82 uA against a bitcell's 54 uA at the typical corner.
- The trim switches are PMOS, driven through an inverter from TRIM. An NMOS switch would charge its capacitor only to VDD less a threshold, so the unit would join the replica bitline only after RBL had fallen by a threshold voltage, which is most of the way to where the detector trips.

## The bench

benches/read_path.py writes and runs one deck for a corner, trim code, replica load and WLEN edge. It runs outside signoff, on a corner given with `--corner`, because signoff has no bench for this part yet. The corners are the specification's typical, slow and fast corners (tt, ss and ff), and the skewed processes sf and fs at 1.20 V and 25 C with typical passives.

The bit column is column 3, the mid-span column of the first strap span, cut out of the extracted hs_sram16x16 by hasp_strap/column.py. The cut keeps every device of the column, the whole R and C network of VDD, VSS and the word lines, and the access devices of the other fifteen columns on the two rows that are read, so that each open word line carries a full row of gates. Coupling to every other net (the neighbouring bitlines and the other columns' cells) goes to VSS, since those nets sit at a supply during a read.

The replica column is the extracted BL wire of the same column with an hs_replica cell at each of the 16 places where a bitcell's access device sat. k of them have their word line on WLI, spread evenly, and the others have it at VSS. The replica word line has no wire of its own in the study. The drawn replica column, compared at the end of this note, brings its own. RBL has three hs_precharge instances, with their second bitline on the replica cells' RBLB.

The other fifteen columns are present as periphery on the shared nets, each with a write driver on WLW, a sense amplifier on SE and an output latch. Their sense amplifiers see bench sources of VDD and VDD less 100 mV, so that they resolve at once. All 16 row drivers hang on WLI.

### The bench controller

An event-driven controller in XSPICE logic stands in for hs_ctrl. It times each cycle from DONE, as hs_ctrl will, so every cycle in the bench is the shortest that the controller allows at that corner.

| Event | Time |
|---|---|
| PCHB rises (first cycle) | 300 ps |
| WLEN rises | 150 ps after PCHB rises |
| WLEN falls | 100 ps after DONE rises |
| PCHB falls | one clock period, 1500 ps, after WLEN falls |
| PCHB rises (next cycle) | the minimum precharge time, one clock period, after DONE falls |
| WE | high from the start of the write until 100 ps after DONE falls |
| address moves from row A to row B | 100 ps after the first PCHB fall |
| edges (10 to 90%) | WLEN 20 ps or 100 ps, every other output 50 ps |

The 100 ps from DONE to the WLEN fall is shorter than the clock-to-output time of the kit's sg13g2_dfrbp_1 at any corner (127 ps at the fast corner with no load, from its Liberty file), so the write pulse in the bench is the shortest a clocked controller could give. PCHB falls a clock period after WLEN because SE falls with PCHB. The output latch needs SE high until it has taken the sense amplifier's result, and at ss with the replica load halved it had not done so when PCHB followed WLEN by 50 ps, so DOUT never loaded (a run of this bench on a working copy, not kept). hs_ctrl must therefore hold PCHB high for at least a clock after it drops WLEN.

The deck runs four cycles. Row 0 holds a 1 and row 15 a 0, every other cell of the column holds a 1, and DOUT starts at 0.

| Cycle | Operation | Checks |
|---|---|---|
| 1 | read row 0 | DOUT is 1 at the next PCHB rise |
| 2 | read row 15, the opposite data | DOUT is 0 at the next PCHB rise. The read figures come from this cycle |
| 3 | write a 1 into row 15 | the cell holds a 1 at the next PCHB rise, and DOUT still holds 0 |
| 4 | PCHB rises only | the run stops 100 ps later |

A level is taken as right when it lies within 10% of the supply of its data. The runs with a reduced replica load leave the write out and stop after the third PCHB rise, because only the design's own runs need it.

| Figure | Meaning |
|---|---|
| split_mv | BL against BLB at the sense amplifier when SE crosses half the supply, second read |
| wl_to_se_ps | word line of row 15 at half the supply, at the row driver, to SE at half |
| wl_to_dout_ps | the same word line to DOUT at half |
| lead_ps | WLI at half to the word line at half |
| untracked_ps | DET at half to SE at half |
| detector_mv | how far RBL has fallen when DET crosses half |
| slew_mv_per_ps | the falling bitline's slope over the 50 ps before SE |
| cycle_ps | PCHB rise to PCHB rise around the second read |
| write_pulse_ps | WLEN at half, rising to falling, in the write |
| write_done_ps | WLEN rising at half to the moment the written cell's Q and QB cross |
| precharge_ps | PCHB falling at half after the write to the last of BL, BLB and RBL rising through VDD less 50 mV |
| precharge_after_done_ps | the same end, counted from DONE falling at half |
| rbl_low_mv_N | VDD less RBL where the PCHB ramp after cycle N starts |
| bitline_diff_mv_N, bitline_low_mv_N | BL against BLB, and VDD less the lower of the two, at the same moment |
| rbl_kick_mv_N | how far RBL rises during that PCHB ramp |
| c_bl_ff, c_rbl_ff | capacitance of BL and of RBL at VDD with the precharge off, from a 1 MHz AC run |
| detector_threshold_mv | how far RBL must fall from VDD for DET to cross half in a DC sweep |

Q and QB crossing is taken as the write trip, because past that point the cell's own feedback finishes the flip. The write is done in time when write_done_ps is below write_pulse_ps. The bench also fails when BL, BLB or RBL is not back within 50 mV of VDD at the PCHB rise after the write, because precharge_ps takes the last rising crossing of each node, which would then lie in an earlier cycle. The run below has at most 1.6 mV at that PCHB rise.

`--load halved` halves every load on the replica bitline: 8 replica cells, k of them active, on the wire at half its R and C, half the padding and half of each trim unit's capacitor. `--load column_halved` halves the replica column's own cells and wire only. One deck a run, one thread a deck.

The deck holds the time step to 5 ps and sets ngspice's xtrtol to 7. With the step free, the step collapsed to 1e-24 s at the start of the second cycle at the slow corner, just before a delayed XSPICE event. Without xtrtol, ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present. We keep the analog default, because the controller's events are breakpoints of their own.

`make study-read-path` runs the bench at every trim code, both WLEN edges and all three loads at tt, ss, ff, sf and fs, with k and the padding one step either side of the design at tt, 256 runs in all. It writes doc/studies/read_path.csv, and doc/studies/read_path_budget.csv with one row of Split-budget figures for each corner and edge. `python3 -m hasp_strap.studies.read_path --budget-from doc/studies/read_path.csv --budget doc/studies/read_path_budget.csv` writes the budget again from the table alone. The run of `make study-read-path JOBS=5` on a clean clone of commit 7568708 took 70 minutes on five cores of this machine, while `make trim JOBS=3` ran on the other three. That commit has the SE inverter in five fingers, the schematics of the word-line paths and the padding in their drawn fingers, and the fixed replica load of 1.0 / 0.30 um. Every figure below comes from this run unless a figure names another run. An earlier run, on commit efe13f0 with the SE inverter as one finger and no fixed load, is the baseline of The fixed replica load below.

## Against the Split budget

Every target of the Split budget holds at all five corners and both WLEN edges, with the fixed replica load that was added when the SE inverter was drawn in five fingers (The fixed replica load, below). The table comes from doc/studies/read_path_budget.csv, which the study writes from its own table. Figures are in mV, except the write margin, which is the smallest time over the eight codes by which the written cell flips before WLEN falls.

| Corner | WLEN edge, ps | Code 0 | Code 7 | Largest step | Untracked part | Calibration code | Split there | Every load halved there | Column's load halved there | RBL from VDD | Bitlines from VDD | BL against BLB | Write margin, ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 98.1 | 161.9 | 9.4 | 19.2 | 1 | 106.7 | 58.3 | 102.1 | 0.9 | 0.1 | 0.03 | 120 |
| tt | 100 | 98.1 | 161.8 | 9.4 | 19.2 | 1 | 106.7 | 58.3 | 102.1 | 0.9 | 0.1 | 0.03 | 169 |
| ss | 20 | 89.1 | 146.1 | 8.4 | 16.9 | 3 | 112.8 | 62.1 | 108.2 | 0.7 | 1.5 | 0.07 | 168 |
| ss | 100 | 89.1 | 146.1 | 8.5 | 16.9 | 3 | 112.7 | 62.1 | 108.2 | 0.7 | 1.5 | 0.07 | 219 |
| ff | 20 | 105.4 | 176.1 | 10.5 | 22.4 | 0 | 105.4 | 57.8 | 100.9 | 1.0 | 0.2 | 0.01 | 101 |
| ff | 100 | 105.4 | 176.1 | 10.5 | 22.4 | 0 | 105.4 | 57.8 | 100.9 | 1.0 | 0.2 | 0.01 | 151 |
| sf | 20 | 93.9 | 157.6 | 9.4 | 20.9 | 2 | 111.4 | 62.3 | 107.1 | 0.9 | 0.2 | 0.01 | 128 |
| sf | 100 | 93.9 | 157.6 | 9.4 | 20.9 | 2 | 111.4 | 62.3 | 107.1 | 0.9 | 0.2 | 0.01 | 181 |
| fs | 20 | 103.0 | 166.1 | 9.4 | 17.8 | 1 | 111.4 | 60.2 | 106.6 | 0.8 | 0.4 | 0.04 | 119 |
| fs | 100 | 103.0 | 166.1 | 9.4 | 17.8 | 1 | 111.4 | 60.2 | 106.6 | 0.8 | 0.4 | 0.04 | 169 |

| Target | Limit | Worst over corners and edges |
|---|---|---|
| split at code 0 | 85 to 110 mV | 89.1 mV at ss, 105.4 mV at ff |
| split at code 7 | at least 140 mV | 146.1 mV at ss |
| step between codes | at most 15 mV, monotonic | 10.5 mV at ff, every step upwards |
| untracked part | at most 30 mV | 22.4 mV at ff, code 7 |
| every load halved, at the code calibration picks | below 70 mV | 62.3 mV at sf, code 2 |
| RBL at each PCHB rise | within 50 mV of VDD | 1.0 mV |
| every bitline at each PCHB rise | within 50 mV of VDD | 1.5 mV, at ss after the write |
| BL against BLB at each PCHB rise | within 10 mV | 0.07 mV |
| the write done before WLEN falls | a margin above 0 ps | 101 ps at ff, 20 ps edge |

The calibration code is the one hasp_strap/analysis/split.py picks from the eight splits of the design: the code whose smallest column split lies closest to 110 mV with every column inside 90 to 190 mV. The study has one column, so the smallest split is that column's. The untracked part is twice the split with every load halved, less the split, and the table gives its largest value over the eight codes. It grows with the code, because the trim load slows RBL but not the gate delays that the lead must cover.

Code 0 lies 4.1 mV above its lower limit at ss and 4.6 mV below its upper limit at ff, and code 7 lies 6.1 mV above its own at ss. The two ends move together with the corner, because both are set by the same tracked term, so a lever that raised code 0 at ss would also raise code 0 at ff. The fixed replica load was sized to sit between the two. The lever table below shows what each lever is worth at tt.

Halving only the replica column's own load moves the split by 4.3 to 5.0 mV at every code and corner, because the column's cells and wire are a small part of the 145 to 299 fF on RBL. That is why the fault replica_load_halved halves every load on the replica bitline.

The WLEN edge moves no split by more than 0.02 mV and no delay counted from WLI or the word line by more than 0.1 ps, because WLI is the one net that both the replica and the row paths start from. The tables below give the split at both edges and every other figure at 20 ps. The edge does move write_pulse_ps and cycle_ps, which are counted from the WLEN pin.

### tt, 1.20 V, 25 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 98.1 / 98.1 |  | 53.3 | 93.6 | 8.5 | 297 | 580 |
| 1 | 106.7 / 106.7 | 8.5 | 58.3 | 102.1 | 10.0 | 320 | 601 |
| 2 | 115.5 / 115.5 | 8.8 | 63.5 | 110.9 | 11.6 | 344 | 624 |
| 3 | 124.5 / 124.4 | 8.9 | 68.7 | 119.8 | 13.0 | 369 | 646 |
| 4 | 133.9 / 133.9 | 9.5 | 74.3 | 129.3 | 14.8 | 394 | 670 |
| 5 | 143.1 / 143.1 | 9.2 | 79.7 | 138.4 | 16.2 | 420 | 694 |
| 6 | 152.5 / 152.5 | 9.4 | 85.1 | 147.8 | 17.7 | 445 | 718 |
| 7 | 161.9 / 161.8 | 9.4 | 90.5 | 157.2 | 19.2 | 471 | 742 |

### ss, 1.08 V, 125 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 89.1 / 89.1 |  | 48.2 | 84.7 | 7.4 | 491 | 951 |
| 1 | 96.8 / 96.8 | 7.7 | 52.8 | 92.3 | 8.7 | 529 | 985 |
| 2 | 104.8 / 104.7 | 7.9 | 57.4 | 100.2 | 10.1 | 568 | 1021 |
| 3 | 112.8 / 112.7 | 8.0 | 62.1 | 108.2 | 11.4 | 608 | 1058 |
| 4 | 121.2 / 121.2 | 8.4 | 67.1 | 116.7 | 13.0 | 650 | 1096 |
| 5 | 129.4 / 129.4 | 8.2 | 71.8 | 124.9 | 14.3 | 691 | 1134 |
| 6 | 137.8 / 137.8 | 8.4 | 76.7 | 133.2 | 15.6 | 732 | 1173 |
| 7 | 146.1 / 146.1 | 8.4 | 81.5 | 141.6 | 16.9 | 773 | 1213 |

### ff, 1.32 V, -55 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 105.4 / 105.4 |  | 57.8 | 100.9 | 10.3 | 197 | 383 |
| 1 | 114.9 / 114.9 | 9.5 | 63.4 | 110.3 | 12.0 | 213 | 398 |
| 2 | 124.7 / 124.7 | 9.8 | 69.2 | 120.1 | 13.8 | 230 | 413 |
| 3 | 134.6 / 134.6 | 9.9 | 75.0 | 130.0 | 15.5 | 246 | 429 |
| 4 | 145.1 / 145.1 | 10.5 | 81.2 | 140.5 | 17.4 | 264 | 446 |
| 5 | 155.3 / 155.3 | 10.2 | 87.2 | 150.7 | 19.0 | 282 | 462 |
| 6 | 165.7 / 165.7 | 10.4 | 93.2 | 161.0 | 20.7 | 300 | 479 |
| 7 | 176.1 / 176.1 | 10.4 | 99.2 | 171.5 | 22.4 | 317 | 497 |

### sf, 1.20 V, 25 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 93.9 / 93.9 |  | 51.9 | 89.6 | 9.9 | 315 | 598 |
| 1 | 102.6 / 102.6 | 8.6 | 57.0 | 98.2 | 11.5 | 341 | 622 |
| 2 | 111.4 / 111.4 | 8.9 | 62.3 | 107.1 | 13.1 | 368 | 647 |
| 3 | 120.4 / 120.4 | 9.0 | 67.5 | 116.0 | 14.7 | 395 | 673 |
| 4 | 129.8 / 129.8 | 9.4 | 73.1 | 125.4 | 16.4 | 423 | 699 |
| 5 | 139.0 / 138.9 | 9.2 | 78.4 | 134.6 | 17.9 | 451 | 726 |
| 6 | 148.3 / 148.3 | 9.3 | 83.8 | 143.9 | 19.4 | 480 | 753 |
| 7 | 157.6 / 157.6 | 9.3 | 89.3 | 153.2 | 20.9 | 508 | 780 |

### fs, 1.20 V, 25 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 103.0 / 103.0 |  | 55.3 | 98.2 | 7.5 | 288 | 571 |
| 1 | 111.4 / 111.4 | 8.4 | 60.2 | 106.6 | 8.9 | 309 | 590 |
| 2 | 120.1 / 120.1 | 8.7 | 65.3 | 115.3 | 10.5 | 331 | 610 |
| 3 | 129.0 / 129.0 | 8.8 | 70.4 | 124.1 | 11.8 | 353 | 630 |
| 4 | 138.4 / 138.4 | 9.4 | 76.0 | 133.5 | 13.6 | 377 | 652 |
| 5 | 147.5 / 147.5 | 9.1 | 81.2 | 142.5 | 15.0 | 400 | 674 |
| 6 | 156.8 / 156.8 | 9.3 | 86.6 | 151.8 | 16.4 | 423 | 696 |
| 7 | 166.1 / 166.1 | 9.3 | 91.9 | 161.1 | 17.8 | 446 | 718 |

The lead is 160.5 ps at tt, 258.0 ps at ss, 107.9 ps at ff, 160.0 ps at sf and 161.5 ps at fs. It moves with the corner as the detector and SE buffer delays do, which is why the untracked part stays below 23 mV everywhere.

## Write and precharge

The third cycle of each deck writes a 1 into row 15, which holds a 0, at the far end of the bitline from the write driver. The write pulse is the replica-timed WLEN pulse, ended 100 ps after DONE rises, and the bitlines carry the full 120 fF of padding. The cell has flipped when its Q and QB cross.

| Corner | Code | WLEN edge, ps | write_pulse_ps | write_done_ps | precharge_ps | precharge_after_done_ps | cycle_ps |
|---|---|---|---|---|---|---|---|
| ss | 0 | 20 | 970 | 802 | 982 | 518 | 4632 |
| ss | 0 | 100 | 1046 | 827 | 982 | 517 | 4707 |
| ss | 7 | 20 | 1256 | 802 | 981 | 485 | 4952 |
| ss | 7 | 100 | 1330 | 827 | 981 | 481 | 5027 |
| tt | 0 | 20 | 636 | 516 | 702 | 402 | 4132 |
| tt | 0 | 100 | 710 | 541 | 702 | 402 | 4212 |
| tt | 7 | 20 | 810 | 515 | 702 | 384 | 4327 |
| tt | 7 | 100 | 886 | 541 | 702 | 381 | 4407 |
| ff | 0 | 20 | 460 | 360 | 491 | 291 | 3857 |
| ff | 0 | 100 | 536 | 385 | 491 | 291 | 3932 |
| ff | 7 | 20 | 580 | 360 | 491 | 280 | 3997 |
| ff | 7 | 100 | 656 | 385 | 491 | 278 | 4072 |
| sf | 0 | 20 | 656 | 528 | 615 | 328 | 4147 |
| sf | 0 | 100 | 736 | 554 | 615 | 328 | 4222 |
| sf | 7 | 20 | 850 | 528 | 614 | 302 | 4367 |
| sf | 7 | 100 | 930 | 554 | 614 | 299 | 4442 |
| fs | 0 | 20 | 626 | 507 | 783 | 472 | 4137 |
| fs | 0 | 100 | 700 | 532 | 783 | 471 | 4212 |
| fs | 7 | 20 | 786 | 507 | 783 | 462 | 4307 |
| fs | 7 | 100 | 860 | 532 | 783 | 460 | 4382 |

At the slow corner the cell flips 802 ps after WLEN rises, against a pulse of 970 ps at code 0, so the write finishes 168 ps early. The shortest margin over all corners is 101 ps, at ff with code 0 and a 20 ps edge. Code 0 gives the shortest pulse, and a higher code only lengthens it.

At ss, BLB is the last node back within 50 mV of VDD after the write. That takes 982 ps from PCHB falling, or 518 ps from DONE falling. RBL is back more than 500 ps sooner, because it has three precharge instances.

### Sizes of the write driver and the precharge

The write driver started with 1.0 um devices. At tt they pulled BLB only to 0.66 V within the pulse and the cell did not flip (a run of this bench on a working copy, not kept). Each of the six stack devices is now 4.0 um in two fingers, which gives the margins above. The two fingers keep each device within the column pitch when it is drawn.

The precharge keeps its 1.0 um devices. They bring BLB back within 50 mV of VDD 518 ps after DONE falls at ss, well inside the minimum precharge time below, and a larger precharge would only add load on PCHB.

### Controller clock and minimum precharge time

The controller's clock period is 1.5 ns. At the slow corner the kit's sg13g2_dfrbp_1 takes 0.43 ns from clock to Q into 23 fF with a 0.1 ns clock edge, and needs 0.19 ns of setup with sharp edges (sg13g2_stdcell_slow_1p08V_125C.lib). That leaves about 0.9 ns for hs_ctrl's next-state logic, about four NAND2 delays of 0.20 to 0.24 ns into 23 fF at that corner.

The minimum precharge time counted from DONE low is one clock cycle, 1.5 ns. The longest time from DONE falling to the last node back within 50 mV of VDD is 518 ps, at ss after the write, so one cycle covers it nearly three times over. The study's controller uses exactly this minimum, so every PCHB rise in the tables above is judged at the shortest cycle that hs_ctrl will allow. hs_ctrl must also hold PCHB high for at least one clock after it drops WLEN, as the bench does.

The controller's clock and the cycles of the minimum precharge time live in hasp_strap/readpath.py as CLOCK_PS and PRECHARGE_CYCLES, so that the bench and the later controller take them from one place.

## Chosen sizes

| Parameter | Value | Reason |
|---|---|---|
| padding | 120 fF on BL, BLB and RBL (hs_bl_pad) | the plan's starting point. It slows the bitline to 0.18 to 0.55 mV/ps, so a gate delay that the replica does not track costs little split |
| k | 7 active replica cells | the only value of the three tried that leaves room at both ends of the trim range at tt (lever table below), and it meets them at every corner |
| lead | 108 to 258 ps over the corners, 161 ps at tt | one NAND3 with 0.6 um NMOS and one word-line inverter. It covers most of the detector's lag and the SE buffer, so the untracked part stays at 7 to 22 mV |
| detector threshold | 458 to 544 mV below VDD in a DC sweep, 508 mV at tt | a PMOS of 4 um against an NMOS of 0.5 um sets the switching point high and gives the PMOS enough current to pull DET up fast. In the read, DET crosses half when RBL has fallen by 620 to 750 mV, because RBL keeps falling while DET rises |
| fixed replica load | NMOS gate of 1.0 x 0.30 um on RBL in hs_replica_trim, about 4 fF | keeps code 0 inside its window at ss and at ff with the SE inverter in five fingers and the word-line paths in their drawn fingers (The fixed replica load, below) |
| write driver | 4.0 um a stack device | flips the far cell with 101 ps to spare at every corner |
| precharge | 1.0 um a device, three instances on RBL | restores every bitline within 518 ps of DONE low at ss |
| controller clock, minimum precharge | 1.5 ns, one cycle from DONE low | above |

The trim unit is an NMOS gate of 1.0 x 1.35 um, about 19 fF with its switch. Seven units add 134 fF to the 151 fF of RBL at code 0 at tt, which moves the split by 63.8 mV in steps of 8.5 to 9.5 mV. The fixed load of 1.0 x 0.30 um adds about 4 fF at every code.

The levers were tried in the plan's order on the same bench at tt and a WLEN edge of 20 ps. Each row changes one lever from the design. They show how much room each lever gives, although no target needed one.

| Lever | Code 0 | Code 7 | Code 0, every load halved | wl_to_se_ps at code 0 |
|---|---|---|---|---|
| design: padding x1, k = 7 | 98.1 | 161.9 | 53.3 | 297 |
| padding x0.75 (90 fF) | 99.2 | 178.2 | 54.0 | 245 |
| padding x1.25 (150 fF) | 97.1 | 150.6 | 52.6 | 348 |
| k = 6 | 115.3 | 190.6 | 63.9 | 344 |
| k = 8 | 85.1 | 140.2 | 45.2 | 262 |

The padding moves the split at code 0 by about 1 mV, because it loads BL and RBL alike. Less padding gives a faster read and a wider trim range, and more padding narrows the trim range towards the 140 mV limit. k = 6 puts code 0 above 110 mV. k = 8 leaves code 0 and code 7 only 0.1 and 0.2 mV above their limits at tt, so at ss, where the design's splits lie 9 and 16 mV below those at tt, we would expect both to fall out. The lead was not needed. The detector threshold was tried when the SE inverter was drawn, and it moved the split by only 0.5 mV (The fixed replica load, below).

### The fixed replica load

Drawing the SE inverter in five fingers made SE faster. The kit's model gives the 14 um PMOS 4.8 um2 of drain area as one finger and 3.1 um2 as five, and the drawn fingers share their drains, so SE carries less of its own capacitance. With the schematic set to five fingers and nothing else changed, the split at code 0 fell from 95.7 mV in the run on commit efe13f0 to 91.4 mV at tt, and at ss code 0 fell from 87.0 to 83.0 mV and code 7 from 143.4 to 139.4 mV, below their targets of 85 and 140 mV. The tt figure of the first row below comes from a run of the former target `make study-read-path-drawn` on a clone of commit 6b204d9, whose tables were later replaced, and its ss and ff figures from runs of the bench on a clone of commit fb09bef, outside the study tables. The other rows are runs on a working copy of commit fb09bef with one change each, at a 20 ps edge, not kept, except the tt figure of the last row, which came from the study run on commit e2b8c73 that the tables of this note have since replaced.

| Change from the five-finger design | Code 0, ss | Code 7, ss | Code 0, ff | Code 0, tt |
|---|---|---|---|---|
| none | 83.0 | 139.4 | 98.3 | 91.4 |
| detector NMOS 0.5 to 0.6 um | 83.4 | 140.1 | 99.1 | 92.0 |
| SE inverter 4.0 / 11.0 um | 81.3 | 137.8 | 96.1 | 89.5 |
| SE inverter 3.5 / 10.0 um | 80.7 | 137.1 | 95.3 | 88.8 |
| NAND2 NMOS 2.0 to 1.5 um | 88.2 | 144.3 | 104.9 | 97.3 |
| NAND2 NMOS 2.0 to 1.2 um | 93.9 | 149.9 | 112.1 | 103.8 |
| fixed load, NMOS gate 1.0 / 0.5 um on RBL | 86.8 | 143.3 | 102.9 | 95.6 |
| fixed load, NMOS gate 1.0 / 0.7 um on RBL | 88.3 | 144.8 | 104.6 | 97.3 |
| fixed load, NMOS gate 1.0 / 0.8 um on RBL | 89.0 | 145.6 | 105.4 | 98.1 |

Figures are splits in mV. A stronger detector NMOS moves the DC threshold by 9 mV at ss but the split by only 0.5 mV, because in the read DET crosses half while RBL is still falling fast. A smaller SE inverter loads SEB less, so SE comes sooner and the split falls. A weaker NAND2 pull-down delays SE and raises the split, but it does so with delay that the replica does not track, and the fault replica_load_halved halves only what is tracked. A fixed load on RBL raises the tracked part at every corner in proportion and leaves the untracked part alone, and the fault halves it with the rest of the replica load.

We first chose the fixed load of 1.0 / 0.8 um, because there code 0 at ss and at ff sat about equally far inside their window. It is drawn in hs_replica_trim, beside the switched units, with its gate on RBL.

The load was shortened when the word-line paths were drawn. Setting the schematics of the WLEN buffer, the row driver and the padding to their drawn fingers shortened the lead at tt from 170.1 to 160.5 ps, and code 0 rose by about 4 mV at tt, ss and ff. The first run of `make trim`, on a clone of commit 7bd37f2 with the load still at 0.8 um, gave 109.8 mV at ff code 0 on the schematics and 110.2 mV on the drawn path, at and just above the 110 mV limit. That run's tables were not kept. A run of the bench with a gate of 1.0 / 0.26 um, on a working copy and not kept, gave 88.8 mV at ss and 105.1 mV at ff for code 0, and 145.8 mV at ss for code 7. A gate of 0.30 um is the shortest whose pad holds a contact in the trim layout, so the fixed load is now 1.0 / 0.30 um. An AC run at 1 MHz of the lone device at tt with its gate at VDD, on a working copy of commit e35ddf5 and not kept, gives it 4.2 fF against 10.5 fF at 0.8 um. The study tables of this note were made again with it.

## Hand checks

tests/test_read_path.py sets the split at code 0 beside the hand formula at the top of this note, with every term read from the same run. At tt and a WLEN edge of 20 ps, dV_det = 703.8 mV, C_rbl = 151.4 fF, C_bl = 140.9 fF, k = 7, slew = 0.331 mV/ps, t_untracked = 118.5 ps and t_lead = 160.5 ps give 108.0 mV of tracked split, less 13.9 mV, so 94.1 mV against 98.1 mV simulated, 4.1% low. The 100 ps run gives the same. The test passes within 25%, and fails when the lead is taken with the wrong sign or when k or C_rbl is doubled.

The same file sets precharge_ps at ss beside a second simulation: one hs_precharge on two lumped bitlines, each an hs_bl_pad and a linear capacitor for the rest of the 134.5 fF of C_bl, from BL at VDD and BLB at 0 V. The lumped pair takes 1042 ps against the bench's 982 ps at code 0 and a 20 ps edge, 6% slower. It leaves out the wire and the cells, and starts BLB at 0 V. The test passes within 25%, so it fails on a precharge time off by a factor of two either way. The pad stays a MOS gate in the lumped pair because its capacitance drops below threshold. A linear capacitor of the whole C_bl took 1305 ps, a third more than the bench, in a run of the same deck without the pads on a working copy of commit 7568708, not kept.

## Drawn read path

The replica cell, its column, the trim load, the detector, the WLEN buffer, the row driver and the bitline padding are drawn to the schematics above. signoff's drc (every rule, LU.a and LU.b included), lvs and pex pass on each of them, except that the lone hs_replica keeps LU.a and LU.b open, like hs_bitcell, because it has no taps of its own. Every periphery cell carries its own ptap1 and N+ well tie.

| Cell | Size in um | Layout |
|---|---|---|
| hs_replica | 2.67 x 2.77 | the bitcell with a Metal1 strap from the drain of the B-side pull-up to the VDD line, so QB is VDD. Its Metal3 word line stops 0.25 um inside each cell edge, so that it never joins the word line of the cell beside it |
| hs_replica2x16 | 8.78 x 44.32 | a strap, the replica column, one bit column and a strap, in 16 mirrored rows. Rows 0, 2, 5, 8, 10, 12 and 15 go up through Via3 to a Metal4 replica word line, 0.3 um wide, over the replica column. The other nine rows have their word-line contact tied down to their ground line in Metal1, as in hs_dummy |
| hs_replica_trim | 5.34 x 9.67 | the seven switched capacitors in two stacks at the outer edges and the fixed load at the top of the shorter right stack, the switches in one NWell column between the stacks with RBL as one Metal2 line over their drains, and the three inverters at the top, with a ptap1 and an N+ well tie |
| hs_rbl_detect | 5.34 x 10.12 | the detector, the DONE buffer and the NAND2 in one row of columns whose NMOS and PMOS share a straight gate, with the SE inverter's NMOS below that row and its PMOS above it, with a ptap1 and an N+ well tie |
| hs_wlen_buffer | 5.34 x 4.95 | the input inverter in the middle, the WLI branch on its left and the WLW branch as its mirror image on the right, NMOS in the bottom row and PMOS in the top row. WLEN is contacted on both sides of the input gates, so each branch sees the same pad beside it |
| hs_row_driver | 5.56 x 2.77 | the ties on the left, the NAND3 with its gates in the order WLI, PB, PA from the left, so that WLB sits beside the inverter, then the word-line inverter. NMOS sit on the VSS line at the bottom and PMOS under the VDD line at the top, and the NWell reaches the top edge |
| hs_bl_pad | 2.67 x 6.855 | the kit's nmos PCell turned by 90 degrees, so that the gate length runs along the bitline, two fingers of 2.0 / 2.3 um with a poly strap beside the Activ to the gate contact above it. The ties sit above the capacitor, the N+ well tie in a short NWell at the top left |

The replica column is mirrored, as the first column after a strap is in the tile, so in hs_replica2x16 it meets a strap on one side and an unmirrored bitcell on the other. In the tile it will sit between the last strap and the right dummy column, which is the same pair of neighbours. The active rows are the ones that the bench uses, because both take them from hasp_strap/tile.py. The two supply cells are as wide as two bitcell columns, so that they fit under the replica column and the right dummy column.

The row drivers stand in a column to the left of the array, one a row, mirrored as the rows are, so two drivers share each supply line as two rows of cells do. The driver takes the row pitch and the height of the word line as parameters and fits any pitch from 2.73 um up. Its lines are those of the bitcell, 0.16 um of Metal1 at each edge, and its Metal3 word line meets the array's at the same height. WLI runs over the whole driver on Metal2, so the drivers of the column join it by abutment. A stack of three drivers as rows 0, 1 and 2, and one driver at a pitch of 3.20 um, pass drc in scratch runs that were not kept.

hs_bl_pad is one column pitch wide. Its BL is a Metal2 line over the whole cell at the bitcell's bitline x, and the other bitline's track stays free of Metal2, so the column slice stacks one pad on BL and one mirrored pad on BLB. Three pads side by side, the middle one mirrored, pass drc in a scratch run that was not kept.

| Cell | Pin | Layer | Where |
|---|---|---|---|
| hs_replica | RBL, RBLB | Metal2 | the bitlines, as BL and BLB of the bitcell |
| hs_replica | RWL | Metal3 | the word line stub |
| hs_replica2x16 | RWL | Metal4 | the replica word line, near the top edge |
| hs_replica2x16 | RBL, RBLB, BL, BLB, WL0 to WL15 | Metal2, Metal3 | labels on the replica and bit columns |
| hs_replica_trim | RBL | Metal2 | top edge, at the cell's centre |
| hs_replica_trim | TRIM0, TRIM1, TRIM2 | Metal2 | pads over the inverter PMOS row, TRIM2, TRIM0 and TRIM1 from the left |
| hs_rbl_detect | RBL | Metal2 | top edge, 0.45 um from the left |
| hs_rbl_detect | PCHB, DONE | Metal2 | pads inside the cell, to be reached from above |
| hs_rbl_detect | SE | Metal2 | the SE trunk at the right edge |
| hs_wlen_buffer | WLEN | Metal2 | from the bottom edge up the middle |
| hs_wlen_buffer | WLI, WLW | Metal2 | top edge, over the left and right branch drains |
| hs_row_driver | PA, PB | Metal1 | stubs at the left edge |
| hs_row_driver | WLI | Metal2 | a line over the whole height, 0.49 um from the left edge |
| hs_row_driver | WL | Metal3 | right edge, 0.30 um tall at the bitcell's word-line height |
| hs_row_driver | VSS, VDD | Metal1 | lines along the bottom and top edges, 0.16 um tall |
| hs_bl_pad | BL | Metal2 | a line over the whole height at the bitcell's bitline x |
| hs_replica_trim, hs_rbl_detect, hs_wlen_buffer, hs_bl_pad | VSS, VDD | Metal1 | rails along the bottom and top edges |

The SE inverter is drawn as five fingers of NMOS and five of PMOS, and its schematic says ng=5 for both. That made SE faster and the split smaller, and the fixed load in hs_replica_trim was added to bring the split back (The fixed replica load, above). The schematics of the WLEN buffer, the row driver and the padding also say the drawn fingers, and the padding's schematic is now one two-finger capacitor of 4.0 um rather than four of 1.0 um. The study tables above were made with the schematics as they are now, so the trim sweep below sets each drawn cell beside its own schematic.

### Detector threshold

`make detector-threshold` sweeps RBL down from VDD with PCHB high, once on the schematic hs_rbl_detect and once on its extracted netlist, and finds the RBL voltage where DET crosses half the supply. It runs in `make test` and fails when the two differ by more than 10 mV at any corner, and when a sweep is missing, unreadable, or does not show DET rising once from VSS to VDD. The table is from `make detector-threshold DETECTOR_TABLE=doc/studies/detector_threshold.csv` on commit 6b204d9. Each figure is how far RBL is below VDD.

| Corner | Schematic | Drawn and extracted | Difference |
|---|---|---|---|
| typical, 1.20 V, 25 C | 507.88 mV | 507.77 mV | -0.11 mV |
| slow, 1.08 V, 125 C | 457.73 mV | 457.67 mV | -0.05 mV |
| fast, 1.32 V, -55 C | 544.46 mV | 544.22 mV | -0.23 mV |

The detector inverter is drawn at its schematic size, and DET is a short Metal1 net, so the drawn switching point differs by a quarter of a millivolt at most. The schematic figure at tt is also the one that the whole read-path deck finds (507.881 mV in doc/studies/read_path.csv), and tests/test_detector.py holds the lone sweep to it within 1 mV.

### Trim sweep after extraction

`make trim` runs the read-path bench at every code at tt, ss and ff and both WLEN edges, 48 runs, with the extracted hs_replica2x16, hs_replica_trim, hs_rbl_detect, hs_wlen_buffer, hs_row_driver and hs_bl_pad in place of their schematics. The 16 row drivers and the pads on BL, BLB and RBL are all extracted cells. In the drawn run the replica column's bit column idles, with its word lines at VSS and its bitlines at VDD, as the right dummy column does in the tile. The eight splits of each corner and edge go to hasp_strap/analysis/split.py as a file, which gives the step, the rise and the calibration code. The tables are doc/studies/trim_drawn.csv and doc/studies/trim_drawn_report.csv, from `make trim JOBS=3` on a clean clone of commit 7568708, which took 36 minutes on three cores while the study ran on the other five. The schematic figures beside them are the study's.

| Corner | WLEN edge, ps | Code 0 | Code 7 | Largest step | Calibration code | Split there | Write margin, ps |
|---|---|---|---|---|---|---|---|
| tt | 20 | 98.5 | 159.6 | 9.0 | 1 | 106.7 | 147 |
| tt | 100 | 98.5 | 159.6 | 9.0 | 1 | 106.7 | 196 |
| ss | 20 | 89.4 | 144.0 | 8.1 | 3 | 112.1 | 210 |
| ss | 100 | 89.4 | 144.0 | 8.1 | 3 | 112.1 | 266 |
| ff | 20 | 105.7 | 173.6 | 10.0 | 0 | 105.7 | 113 |
| ff | 100 | 105.7 | 173.6 | 10.0 | 0 | 105.7 | 163 |

Every target that the sweep judges holds at all three corners and both edges, so extraction moved no target of the Split budget out. Code 0 is closest to a limit at ss, 4.4 mV above 85 mV, and at ff, 4.3 mV below 110 mV. Every step is upwards. The sweep runs the design's own load only, so the untracked part and the split with every load halved are judged on the schematics alone (Against the Split budget). At each PCHB rise on the drawn path RBL is within 1.6 mV of VDD, every bitline within 1.3 mV, and BL against BLB within 0.07 mV.

The tables below give the split in mV code by code, with the WLEN edge of 20 ps first, and C_rbl and wl_to_se_ps at 20 ps.

#### tt, 1.20 V, 25 C

| Code | Schematic, 20 / 100 ps | Drawn, 20 / 100 ps | Moved | C_rbl schematic / drawn, fF | wl_to_se_ps schematic / drawn |
|---|---|---|---|---|---|
| 0 | 98.1 / 98.1 | 98.5 / 98.5 | +0.4 | 151.4 / 151.4 | 297 / 299 |
| 1 | 106.7 / 106.7 | 106.7 / 106.7 | +0.1 | 170.5 / 170.1 | 320 / 322 |
| 2 | 115.5 / 115.5 | 115.2 / 115.2 | -0.3 | 189.7 / 188.6 | 344 / 345 |
| 3 | 124.5 / 124.4 | 123.8 / 123.8 | -0.7 | 208.8 / 207.2 | 369 / 369 |
| 4 | 133.9 / 133.9 | 132.8 / 132.8 | -1.1 | 228.0 / 225.6 | 394 / 394 |
| 5 | 143.1 / 143.1 | 141.7 / 141.7 | -1.4 | 247.1 / 244.3 | 420 / 418 |
| 6 | 152.5 / 152.5 | 150.6 / 150.5 | -1.9 | 266.3 / 262.6 | 445 / 443 |
| 7 | 161.9 / 161.8 | 159.6 / 159.6 | -2.3 | 285.4 / 281.2 | 471 / 468 |

#### ss, 1.08 V, 125 C

| Code | Schematic, 20 / 100 ps | Drawn, 20 / 100 ps | Moved | C_rbl schematic / drawn, fF | wl_to_se_ps schematic / drawn |
|---|---|---|---|---|---|
| 0 | 89.1 / 89.1 | 89.4 / 89.4 | +0.3 | 145.3 / 145.3 | 491 / 497 |
| 1 | 96.8 / 96.8 | 96.8 / 96.8 | +0.0 | 163.4 / 163.0 | 529 / 534 |
| 2 | 104.8 / 104.7 | 104.4 / 104.4 | -0.3 | 181.6 / 180.5 | 568 / 573 |
| 3 | 112.8 / 112.7 | 112.1 / 112.1 | -0.7 | 199.7 / 198.1 | 608 / 611 |
| 4 | 121.2 / 121.2 | 120.2 / 120.1 | -1.1 | 217.9 / 215.6 | 650 / 651 |
| 5 | 129.4 / 129.4 | 128.1 / 128.0 | -1.4 | 236.0 / 233.3 | 691 / 691 |
| 6 | 137.8 / 137.8 | 136.0 / 136.0 | -1.8 | 254.2 / 250.7 | 732 / 731 |
| 7 | 146.1 / 146.1 | 144.0 / 144.0 | -2.1 | 272.3 / 268.3 | 773 / 771 |

#### ff, 1.32 V, -55 C

| Code | Schematic, 20 / 100 ps | Drawn, 20 / 100 ps | Moved | C_rbl schematic / drawn, fF | wl_to_se_ps schematic / drawn |
|---|---|---|---|---|---|
| 0 | 105.4 / 105.4 | 105.7 / 105.7 | +0.3 | 157.7 / 157.7 | 197 / 197 |
| 1 | 114.9 / 114.9 | 114.9 / 114.9 | +0.0 | 177.9 / 177.3 | 213 / 213 |
| 2 | 124.7 / 124.7 | 124.3 / 124.3 | -0.4 | 198.0 / 196.7 | 230 / 229 |
| 3 | 134.6 / 134.6 | 133.9 / 133.8 | -0.8 | 218.1 / 216.2 | 246 / 245 |
| 4 | 145.1 / 145.1 | 143.9 / 143.8 | -1.2 | 238.3 / 235.6 | 264 / 263 |
| 5 | 155.3 / 155.3 | 153.7 / 153.7 | -1.6 | 258.4 / 255.1 | 282 / 279 |
| 6 | 165.7 / 165.7 | 163.6 / 163.6 | -2.1 | 278.5 / 274.4 | 300 / 297 |
| 7 | 176.1 / 176.1 | 173.6 / 173.6 | -2.5 | 298.7 / 293.9 | 317 / 314 |

The drawn path moves code 0 up by 0.3 to 0.4 mV and code 7 down by 2.1 to 2.5 mV, so the trim range is 2.4 to 2.8 mV narrower at each corner. At code 0 the drawn RBL carries the same capacitance as the study's, because the drawn replica column is 1.5 fF lighter and the drawn pad 1.6 fF heavier. An AC run at 1 MHz of the lone hs_bl_pad at tt with BL at VDD, on a working copy of commit e35ddf5 and not kept, gives 117.2 fF for the schematic and 118.8 fF for the extracted cell, the same 1.6 fF. From there the drawn trim adds less, 4.2 fF less at code 7 at tt, because each pair of switches shares one drain. The WLEN edge moves no drawn split by more than 0.02 mV, as on the schematics.

The write margin is 12 to 47 ps larger on the drawn path. The written cell flips about 2 ps sooner than on the schematics, and the pulse is longer, because it ends 100 ps after DONE and so grows with the time from WLEN to DONE, which is longer on the drawn cells. The extracted detector makes the time from DET to SE 1.8 to 2.4 ps shorter.

### Lead after extraction

The lead runs from WLI at half the supply to the addressed word line at half, on the same runs. The table gives it at code 0. Over the eight codes it moves by at most 0.05 ps on the drawn path and 0.01 ps on the schematics.

| Corner | WLEN edge, ps | Schematic, ps | Drawn, ps | Moved, ps |
|---|---|---|---|---|
| tt | 20 | 160.5 | 167.1 | +6.5 |
| tt | 100 | 160.6 | 167.1 | +6.5 |
| ss | 20 | 258.0 | 271.7 | +13.6 |
| ss | 100 | 258.1 | 271.7 | +13.6 |
| ff | 20 | 107.9 | 110.4 | +2.4 |
| ff | 100 | 108.0 | 110.4 | +2.4 |

The lead moved by more than 10 ps at ss only. To find what moved it, we ran the bench at code 0 and a 20 ps edge, without the write, with only some of the extracted cells in place of their schematics (`benches/read_path.py --drawn-cells`, on a working copy of commit 7568708, not kept). The runs with no cell and with all six drawn give the study's and the sweep's figures again.

| Extracted cells, the rest schematics | tt, ps | ss, ps | ff, ps |
|---|---|---|---|
| none | 160.5 | 258.0 | 107.9 |
| hs_wlen_buffer | 160.6 | 258.1 | 107.9 |
| hs_row_driver | 162.9 | 264.5 | 108.1 |
| hs_replica2x16 | 164.6 | 265.2 | 110.1 |
| hs_replica2x16 and hs_row_driver | 166.9 | 271.5 | 110.2 |
| all six | 167.1 | 271.7 | 110.4 |

At ss two loads on WLI make the 13.6 ps, and they add. The drawn replica column brings 7.2 ps, because WLI now also drives its Metal4 replica word line, 10.3 fF of wire in the extraction, where the schematic replica word line has none. The extracted row drivers bring 6.5 ps alone and 6.3 ps on top of the replica column. Each driver adds 0.82 fF of its Metal2 WLI line, about 13 fF over the 16 drivers, and its own wiring, 1.52 fF on the NAND3 output and 0.94 fF on the word line. The WLEN buffer's wiring moves nothing. The same loads move the lead at tt and ff too, by less, because the drivers are stronger there.

## What this note does not cover

The precharge, write driver, sense amplifier and output latch are still schematics in the drawn runs, and the trim sweep runs only at the design's own load and at tt, ss and ff, so the halved-load targets and the sf and fs corners are judged on the schematics alone. In the study the replica word line has no wire and the replica cells see an ideal VSS. The drawn runs have the replica column's own word line and ground network and the extracted WLEN buffer and row drivers, but no wire from hs_wlen_buffer to the replica column and the row drivers, no predecode wires to the row drivers, and not the tile's ground grid around the replica column. SE has no wire to the sixteen sense amplifiers in either run, and the row drivers are not yet placed beside the array, so no run has the gap between them and the array's dummy column. sf and fs run only at 1.20 V and 25 C, and the crossings (ss at -55 C, ff at 1.08 V and 125 C, sf and fs at 1.08 V and 125 C, and passives against transistors) are left to the crossings study. The write is judged on one cell at one data value, a 1 into a 0. The bench's controller is a model with the shortest delays hs_ctrl could give, not hs_ctrl itself.
