# Read path at schematic level

This note covers the read path of hs_sram16x16 as hand-written schematics, before any of it is drawn: the column periphery, the replica bitline with its trim and detector, and the word-line paths. The sizes here come from the read-path study at five corners. The layout issues draw exactly these schematics, so a size that changes later changes here first.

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
| hs_replica_trim | 1, 2 and 4 units on TRIM0, TRIM1 and TRIM2, each unit a PMOS switch 1.0 in series with an NMOS gate capacitor 1.0 / 1.35 |
| hs_rbl_detect | detector inverter PMOS 4.0 and NMOS 0.5, NAND2 of DET and PCHB (NMOS 2.0, PMOS 1.0), SE inverter NMOS 5.0 and PMOS 14.0, DONE buffer of two inverters |
| hs_wlen_buffer | input inverter 1.0 / 2.0, then two inverters 2.0 / 4.0 in parallel, one driving WLI and one driving WLW for the write drivers |
| hs_row_driver | NAND3 with NMOS 0.6 and PMOS 0.5, then a word-line inverter 1.0 / 2.0 |
| hs_bl_pad | four NMOS gate capacitors 1.0 / 2.3 from the bitline to VSS, about 120 fF |

Three choices differ from the plain reading of the plan, and each has a reason.

- The sense amplifier's reset devices take PCHB, not SE, as their gate. While SE is low the isolation gates are open, so a device that pulls a latch node up whenever SE is low also pulls the bitline up through the whole read. PCHB is low only while SE is low, because SE is gated by PCHB, so the reset is on exactly during precharge.
- The replica cell has QB tied to VDD rather than Q tied to VSS. With Q wired to VSS the pull-down would leave the current path, and the replica cell would draw the current of the access device alone. The design review's runs put that at 82 uA against a bitcell's 54 uA at the typical corner.
- The trim switches are PMOS, driven through an inverter from TRIM. An NMOS switch would charge its capacitor only to VDD less a threshold, so the unit would join the replica bitline only after RBL had fallen by a threshold voltage, which is most of the way to where the detector trips.

## The bench

benches/read_path.py writes and runs one deck for a corner, trim code, replica load and WLEN edge. It runs outside signoff, on a corner given with `--corner`, because signoff has no bench for this part yet. The corners are the specification's typical, slow and fast corners (tt, ss and ff), and the skewed processes sf and fs at 1.20 V and 25 C with typical passives.

The bit column is column 3, the mid-span column of the first strap span, cut out of the extracted hs_sram16x16 by hasp_strap/column.py. The cut keeps every device of the column, the whole R and C network of VDD, VSS and the word lines, and the access devices of the other fifteen columns on the two rows that are read, so that each open word line carries a full row of gates. Coupling to every other net (the neighbouring bitlines and the other columns' cells) goes to VSS, since those nets sit at a supply during a read.

The replica column is the extracted BL wire of the same column with an hs_replica cell at each of the 16 places where a bitcell's access device sat. k of them have their word line on WLI, spread evenly, and the others have it at VSS. The replica word line has no wire of its own in the study, because the replica column is not drawn yet. RBL has three hs_precharge instances, with their second bitline on the replica cells' RBLB.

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

Q and QB crossing is taken as the write trip, because past that point the cell's own feedback finishes the flip. The write is done in time when write_done_ps is below write_pulse_ps. The bench also fails when BL, BLB or RBL is not back within 50 mV of VDD at the PCHB rise after the write, because precharge_ps takes the last rising crossing of each node, which would then lie in an earlier cycle. That check was added after the run below, whose figures at that PCHB rise are at most 1.7 mV.

`--load halved` halves every load on the replica bitline: 8 replica cells, k of them active, on the wire at half its R and C, half the padding and half of each trim unit's capacitor. `--load column_halved` halves the replica column's own cells and wire only. One deck a run, one thread a deck.

The deck holds the time step to 5 ps and sets ngspice's xtrtol to 7. With the step free, the step collapsed to 1e-24 s at the start of the second cycle at the slow corner, just before a delayed XSPICE event. Without xtrtol, ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present. We keep the analog default, because the controller's events are breakpoints of their own.

`make study-read-path` runs the bench at every trim code, both WLEN edges and all three loads at tt, ss, ff, sf and fs, with k and the padding one step either side of the design at tt, 256 runs in all. It writes doc/studies/read_path.csv, and doc/studies/read_path_budget.csv with one row of Split-budget figures for each corner and edge. `python3 -m hasp_strap.studies.read_path --budget-from doc/studies/read_path.csv --budget doc/studies/read_path_budget.csv` writes the budget again from the table alone. The committed budget was written that way, from the table of the run below, after the write margin joined it. The run of `make study-read-path` on a clean clone of commit efe13f0, with 8 runs at once on this machine, took 49 minutes, and every figure below comes from it.

## Against the Split budget

Every target of the Split budget holds at all five corners and both WLEN edges, so no lever had to be tried for a missed target. The table comes from doc/studies/read_path_budget.csv, which the study writes from its own table. Figures are in mV, except the write margin, which is the smallest time over the eight codes by which the written cell flips before WLEN falls.

| Corner | WLEN edge, ps | Code 0 | Code 7 | Largest step | Untracked part | Calibration code | Split there | Every load halved there | Column's load halved there | RBL from VDD | Bitlines from VDD | BL against BLB | Write margin, ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 95.7 | 158.8 | 9.4 | 19.6 | 2 | 112.9 | 62.5 | 108.3 | 0.9 | 0.2 | 0.03 | 109 |
| tt | 100 | 95.7 | 158.8 | 9.4 | 19.6 | 2 | 112.9 | 62.4 | 108.3 | 0.9 | 0.2 | 0.03 | 163 |
| ss | 20 | 87.0 | 143.4 | 8.4 | 17.3 | 3 | 110.4 | 61.1 | 105.8 | 0.8 | 1.7 | 0.07 | 150 |
| ss | 100 | 87.0 | 143.4 | 8.4 | 17.3 | 3 | 110.4 | 61.1 | 105.8 | 0.8 | 1.7 | 0.07 | 201 |
| ff | 20 | 102.8 | 172.8 | 10.4 | 22.7 | 1 | 112.2 | 62.3 | 107.6 | 1.0 | 0.2 | 0.01 | 93 |
| ff | 100 | 102.8 | 172.8 | 10.4 | 22.7 | 1 | 112.2 | 62.3 | 107.6 | 1.0 | 0.2 | 0.01 | 143 |
| sf | 20 | 91.5 | 154.6 | 9.3 | 21.2 | 2 | 108.9 | 61.1 | 104.5 | 0.9 | 0.2 | 0.01 | 122 |
| sf | 100 | 91.5 | 154.6 | 9.3 | 21.2 | 2 | 108.8 | 61.1 | 104.5 | 0.9 | 0.2 | 0.01 | 171 |
| fs | 20 | 100.5 | 162.9 | 9.3 | 18.4 | 1 | 108.8 | 59.2 | 104.0 | 0.8 | 0.5 | 0.04 | 106 |
| fs | 100 | 100.5 | 162.9 | 9.3 | 18.4 | 1 | 108.8 | 59.2 | 104.0 | 0.8 | 0.5 | 0.04 | 157 |

| Target | Limit | Worst over corners and edges |
|---|---|---|
| split at code 0 | 85 to 110 mV | 87.0 mV at ss, 102.8 mV at ff |
| split at code 7 | at least 140 mV | 143.4 mV at ss |
| step between codes | at most 15 mV, monotonic | 10.4 mV at ff, every step upwards |
| untracked part | at most 30 mV | 22.7 mV at ff, code 7 |
| every load halved, at the code calibration picks | below 70 mV | 62.5 mV at tt, code 2 |
| RBL at each PCHB rise | within 50 mV of VDD | 1.0 mV |
| every bitline at each PCHB rise | within 50 mV of VDD | 1.7 mV, at ss after the write |
| BL against BLB at each PCHB rise | within 10 mV | 0.07 mV |
| the write done before WLEN falls | a margin above 0 ps | 93 ps at ff, 20 ps edge |

The calibration code is the one hasp_strap/analysis/split.py picks from the eight splits of the design: the code whose smallest column split lies closest to 110 mV with every column inside 90 to 190 mV. The study has one column, so the smallest split is that column's. The untracked part is twice the split with every load halved, less the split, and the table gives its largest value over the eight codes. It grows with the code, because the trim load slows RBL but not the gate delays that the lead must cover.

The slow corner is the tight one. Code 0 lies 2.0 mV above its lower limit there and code 7 3.4 mV above its own. The two ends move together with the corner, because both are set by the same tracked term, so a lever that raised code 0 at ss would also raise code 0 at ff, where it sits at 102.8 mV. The lever table below shows what each lever is worth at tt.

Halving only the replica column's own load moves the split by 4.3 to 4.9 mV at every code and corner, because the column's cells and wire are a small part of the 143 to 296 fF on RBL. That is why the fault replica_load_halved halves every load on the replica bitline.

The WLEN edge moves no split by more than 0.02 mV and no delay counted from WLI or the word line by more than 0.1 ps, because WLI is the one net that both the replica and the row paths start from. The tables below give the split at both edges and every other figure at 20 ps. The edge does move write_pulse_ps and cycle_ps, which are counted from the WLEN pin.

### tt, 1.20 V, 25 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 95.7 / 95.7 |  | 52.3 | 91.2 | 9.0 | 296 | 582 |
| 1 | 104.1 / 104.1 | 8.4 | 57.3 | 99.6 | 10.5 | 319 | 603 |
| 2 | 112.9 / 112.9 | 8.7 | 62.5 | 108.3 | 12.0 | 343 | 625 |
| 3 | 121.7 / 121.7 | 8.8 | 67.6 | 117.1 | 13.5 | 367 | 647 |
| 4 | 131.1 / 131.1 | 9.4 | 73.2 | 126.5 | 15.2 | 393 | 671 |
| 5 | 140.2 / 140.2 | 9.1 | 78.4 | 135.6 | 16.7 | 418 | 695 |
| 6 | 149.5 / 149.5 | 9.3 | 83.8 | 144.8 | 18.1 | 444 | 719 |
| 7 | 158.8 / 158.8 | 9.3 | 89.2 | 154.1 | 19.6 | 469 | 743 |

### ss, 1.08 V, 125 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 87.0 / 87.0 |  | 47.4 | 82.5 | 7.9 | 489 | 954 |
| 1 | 94.6 / 94.6 | 7.6 | 51.9 | 90.1 | 9.2 | 527 | 988 |
| 2 | 102.4 / 102.4 | 7.9 | 56.5 | 97.9 | 10.6 | 567 | 1024 |
| 3 | 110.4 / 110.4 | 7.9 | 61.1 | 105.8 | 11.9 | 606 | 1060 |
| 4 | 118.7 / 118.7 | 8.4 | 66.1 | 114.2 | 13.5 | 648 | 1099 |
| 5 | 126.9 / 126.8 | 8.1 | 70.8 | 122.3 | 14.7 | 689 | 1137 |
| 6 | 135.1 / 135.1 | 8.3 | 75.6 | 130.6 | 16.1 | 730 | 1176 |
| 7 | 143.4 / 143.4 | 8.3 | 80.4 | 138.9 | 17.3 | 771 | 1215 |

### ff, 1.32 V, -55 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 102.8 / 102.8 |  | 56.8 | 98.3 | 10.8 | 196 | 383 |
| 1 | 112.2 / 112.2 | 9.3 | 62.3 | 107.6 | 12.5 | 212 | 398 |
| 2 | 121.9 / 121.9 | 9.7 | 68.1 | 117.3 | 14.2 | 228 | 414 |
| 3 | 131.7 / 131.7 | 9.8 | 73.8 | 127.1 | 15.9 | 245 | 429 |
| 4 | 142.1 / 142.1 | 10.4 | 79.9 | 137.5 | 17.8 | 263 | 446 |
| 5 | 152.2 / 152.2 | 10.1 | 85.8 | 147.6 | 19.4 | 281 | 463 |
| 6 | 162.5 / 162.5 | 10.3 | 91.8 | 157.9 | 21.1 | 298 | 480 |
| 7 | 172.8 / 172.8 | 10.3 | 97.8 | 168.2 | 22.7 | 316 | 497 |

### sf, 1.20 V, 25 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 91.5 / 91.5 |  | 50.9 | 87.3 | 10.3 | 313 | 599 |
| 1 | 100.1 / 100.1 | 8.5 | 56.0 | 95.8 | 11.8 | 339 | 623 |
| 2 | 108.9 / 108.8 | 8.8 | 61.1 | 104.5 | 13.4 | 366 | 648 |
| 3 | 117.7 / 117.7 | 8.9 | 66.3 | 113.4 | 15.0 | 393 | 674 |
| 4 | 127.0 / 127.0 | 9.3 | 71.8 | 122.7 | 16.7 | 422 | 700 |
| 5 | 136.1 / 136.1 | 9.1 | 77.1 | 131.8 | 18.2 | 449 | 727 |
| 6 | 145.3 / 145.3 | 9.2 | 82.5 | 141.0 | 19.7 | 478 | 754 |
| 7 | 154.6 / 154.6 | 9.3 | 87.9 | 150.3 | 21.2 | 506 | 781 |

### fs, 1.20 V, 25 C

| Code | split_mv, 20 / 100 ps | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps |
|---|---|---|---|---|---|---|---|
| 0 | 100.5 / 100.5 |  | 54.4 | 95.8 | 8.2 | 287 | 572 |
| 1 | 108.8 / 108.8 | 8.3 | 59.2 | 104.0 | 9.6 | 308 | 591 |
| 2 | 117.5 / 117.5 | 8.6 | 64.3 | 112.6 | 11.1 | 330 | 611 |
| 3 | 126.2 / 126.2 | 8.7 | 69.4 | 121.3 | 12.5 | 352 | 631 |
| 4 | 135.5 / 135.5 | 9.3 | 74.9 | 130.7 | 14.3 | 376 | 654 |
| 5 | 144.5 / 144.5 | 9.0 | 80.1 | 139.6 | 15.6 | 398 | 675 |
| 6 | 153.7 / 153.7 | 9.2 | 85.4 | 148.8 | 17.0 | 422 | 697 |
| 7 | 162.9 / 162.9 | 9.2 | 90.7 | 158.0 | 18.4 | 445 | 719 |

The lead is 170.1 ps at tt, 274.3 ps at ss, 114.2 ps at ff, 169.9 ps at sf and 171.0 ps at fs. It moves with the corner as the detector and SE buffer delays do, which is why the untracked part stays below 23 mV everywhere.

## Write and precharge

The third cycle of each deck writes a 1 into row 15, which holds a 0, at the far end of the bitline from the write driver. The write pulse is the replica-timed WLEN pulse, ended 100 ps after DONE rises, and the bitlines carry the full 120 fF of padding. The cell has flipped when its Q and QB cross.

| Corner | Code | WLEN edge, ps | write_pulse_ps | write_done_ps | precharge_ps | precharge_after_done_ps | cycle_ps |
|---|---|---|---|---|---|---|---|
| ss | 0 | 20 | 970 | 820 | 992 | 531 | 4627 |
| ss | 0 | 100 | 1046 | 845 | 992 | 530 | 4712 |
| ss | 7 | 20 | 1256 | 820 | 992 | 497 | 4947 |
| ss | 7 | 100 | 1330 | 845 | 992 | 494 | 5027 |
| tt | 0 | 20 | 636 | 527 | 710 | 412 | 4137 |
| tt | 0 | 100 | 716 | 552 | 710 | 412 | 4212 |
| tt | 7 | 20 | 810 | 527 | 710 | 393 | 4332 |
| tt | 7 | 100 | 890 | 552 | 710 | 391 | 4407 |
| ff | 0 | 20 | 460 | 368 | 497 | 298 | 3862 |
| ff | 0 | 100 | 536 | 393 | 497 | 298 | 3937 |
| ff | 7 | 20 | 586 | 368 | 497 | 286 | 3992 |
| ff | 7 | 100 | 660 | 393 | 497 | 284 | 4072 |
| sf | 0 | 20 | 660 | 538 | 622 | 336 | 4142 |
| sf | 0 | 100 | 736 | 564 | 622 | 336 | 4217 |
| sf | 7 | 20 | 856 | 538 | 621 | 309 | 4367 |
| sf | 7 | 100 | 930 | 564 | 621 | 307 | 4442 |
| fs | 0 | 20 | 626 | 519 | 793 | 483 | 4137 |
| fs | 0 | 100 | 700 | 544 | 793 | 483 | 4212 |
| fs | 7 | 20 | 786 | 519 | 793 | 473 | 4302 |
| fs | 7 | 100 | 860 | 544 | 793 | 471 | 4382 |

At the slow corner the cell flips 820 ps after WLEN rises, against a pulse of 970 ps at code 0, so the write finishes 150 ps early. The shortest margin over all corners is 93 ps, at ff with code 0 and a 20 ps edge. Code 0 gives the shortest pulse, and a higher code only lengthens it.

At ss, BLB is the last node back within 50 mV of VDD after the write. That takes 992 ps from PCHB falling, or 531 ps from DONE falling. RBL is back more than 500 ps sooner, because it has three precharge instances.

### Sizes of the write driver and the precharge

The write driver started with 1.0 um devices. At tt they pulled BLB only to 0.66 V within the pulse and the cell did not flip (a run of this bench on a working copy, not kept). Each of the six stack devices is now 4.0 um in two fingers, which gives the margins above. The two fingers keep each device within the column pitch when it is drawn.

The precharge keeps its 1.0 um devices. They bring BLB back within 50 mV of VDD 531 ps after DONE falls at ss, well inside the minimum precharge time below, and a larger precharge would only add load on PCHB.

### Controller clock and minimum precharge time

The controller's clock period is 1.5 ns. At the slow corner the kit's sg13g2_dfrbp_1 takes 0.43 ns from clock to Q into 23 fF with a 0.1 ns clock edge, and needs 0.19 ns of setup with sharp edges (sg13g2_stdcell_slow_1p08V_125C.lib). That leaves about 0.9 ns for hs_ctrl's next-state logic, about four NAND2 delays of 0.20 to 0.24 ns into 23 fF at that corner.

The minimum precharge time counted from DONE low is one clock cycle, 1.5 ns. The longest time from DONE falling to the last node back within 50 mV of VDD is 531 ps, at ss after the write, so one cycle covers it nearly three times over. The study's controller uses exactly this minimum, so every PCHB rise in the tables above is judged at the shortest cycle that hs_ctrl will allow. hs_ctrl must also hold PCHB high for at least one clock after it drops WLEN, as the bench does.

The controller's clock and the cycles of the minimum precharge time live in hasp_strap/readpath.py as CLOCK_PS and PRECHARGE_CYCLES, so that the bench and the later controller take them from one place.

## Chosen sizes

| Parameter | Value | Reason |
|---|---|---|
| padding | 120 fF on BL, BLB and RBL (hs_bl_pad) | the plan's starting point. It slows the bitline to 0.18 to 0.54 mV/ps, so a gate delay that the replica does not track costs little split |
| k | 7 active replica cells | the only value that meets both ends of the trim range at tt (lever table below), and it meets them at every corner |
| lead | 114 to 274 ps over the corners, 170 ps at tt | one NAND3 with 0.6 um NMOS and one word-line inverter. It covers most of the detector's lag and the SE buffer, so the untracked part stays at 8 to 23 mV |
| detector threshold | 458 to 544 mV below VDD in a DC sweep, 508 mV at tt | a PMOS of 4 um against an NMOS of 0.5 um sets the switching point high and gives the PMOS enough current to pull DET up fast. In the read, DET crosses half when RBL has fallen by 650 to 750 mV, because RBL keeps falling while DET rises |
| write driver | 4.0 um a stack device | flips the far cell with 93 ps to spare at every corner |
| precharge | 1.0 um a device, three instances on RBL | restores every bitline within 531 ps of DONE low at ss |
| controller clock, minimum precharge | 1.5 ns, one cycle from DONE low | above |

The trim unit is an NMOS gate of 1.0 x 1.35 um, about 19 fF with its switch. Seven units add 134 fF to the 149 fF of RBL at code 0 at tt, which moves the split by 63.1 mV in steps of 8.4 to 9.4 mV.

The levers were tried in the plan's order on the same bench at tt and a WLEN edge of 20 ps. Each row changes one lever from the design. They show how much room each lever gives, although no target needed one.

| Lever | Code 0 | Code 7 | Code 0, every load halved | wl_to_se_ps at code 0 |
|---|---|---|---|---|
| design: padding x1, k = 7 | 95.7 | 158.8 | 52.3 | 296 |
| padding x0.75 (90 fF) | 96.1 | 174.2 | 52.8 | 244 |
| padding x1.25 (150 fF) | 95.1 | 148.1 | 51.8 | 347 |
| k = 6 | 112.4 | 186.9 | 62.7 | 342 |
| k = 8 | 83.0 | 137.5 | 44.4 | 261 |

The padding moves the split at code 0 by under 1 mV, because it loads BL and RBL alike. Less padding gives a faster read and a wider trim range, and more padding narrows the trim range towards the 140 mV limit. k = 6 puts code 0 above 110 mV, and k = 8 puts code 0 below 85 mV and code 7 below 140 mV. The lead and the detector threshold, the last two levers, were not needed.

## Hand checks

tests/test_read_path.py sets the split at code 0 beside the hand formula at the top of this note, with every term read from the same run. At tt and a WLEN edge of 20 ps, dV_det = 705.6 mV, C_rbl = 148.6 fF, C_bl = 142.3 fF, k = 7, slew = 0.328 mV/ps, t_untracked = 130.0 ps and t_lead = 170.1 ps give 105.3 mV of tracked split, less 13.2 mV, so 92.1 mV against 95.7 mV simulated, 3.8% low. The 100 ps run gives the same. The test passes within 25%, and fails when the lead is taken with the wrong sign or when k or C_rbl is doubled.

The same file sets precharge_ps at ss beside a second simulation: one hs_precharge on two lumped bitlines, each an hs_bl_pad and a linear capacitor for the rest of the 136.8 fF of C_bl, from BL at VDD and BLB at 0 V. The lumped pair takes 1073 ps against the bench's 992 ps at code 0 and a 20 ps edge, 8% slower. It leaves out the wire and the cells, and starts BLB at 0 V. The test passes within 25%, so it fails on a precharge time off by a factor of two either way. The pad stays a MOS gate in the lumped pair because its capacitance drops below threshold. A linear capacitor of the whole C_bl took 1327 ps, a third more than the bench.

## What this note does not cover

None of these cells is drawn yet, and the replica word line has no wire in the study. The replica cells see an ideal VSS. sf and fs run only at 1.20 V and 25 C, and the crossings (ss at -55 C, ff at 1.08 V and 125 C, sf and fs at 1.08 V and 125 C, and passives against transistors) are left to the crossings study. The write is judged on one cell at one data value, a 1 into a 0. The bench's controller is a model with the shortest delays hs_ctrl could give, not hs_ctrl itself.
