# Read path at schematic level

This note covers the read path of hs_sram16x16 as hand-written schematics, before any of it is drawn: the column periphery, the replica bitline with its trim and detector, and the word-line paths. The sizes here come from the read-path study at the typical corner. The layout issues draw exactly these schematics, so a size that changes later changes here first.

## How a read works

The controller raises PCHB, which turns off the precharge, and then WLEN. hs_wlen_buffer drives one net, WLI, from WLEN. WLI is the replica word line, and it is also the third input of every row driver's NAND3. The addressed row driver therefore raises its word line one NAND3 and one inverter after the replica word line rises. That delay is the lead.

Seven replica cells discharge the replica bitline RBL. RBL carries the same wire and the same number of cells as a bit column, plus one hs_bl_pad and the trim load that TRIM[2:0] switches on. When RBL has fallen far enough, the detector's output DET rises. SE is DET gated by PCHB, through a NAND2 and a large inverter that drives the 16 sense amplifier tails, and DONE is DET through two inverters. The sense amplifiers latch the split on BL and BLB, and the output latches load the result while SE is high and WE is low.

The controller then drops WLEN and, after it, PCHB. The precharge restores every bitline and RBL, DET falls, SE falls with PCHB, and the sense amplifiers' reset devices pull both latch nodes to VDD.

The replica path tracks the bitline because both discharge as cell current over capacitance. A bitline of C_bl and a replica bitline of C_rbl with k cells give

    split = dV_det C_rbl / (k C_bl) + slew (t_untracked - t_lead)

where dV_det is how far RBL has fallen when DET crosses half the supply, t_untracked is the time from DET to SE, and t_lead is the lead. The first term is the tracked part. The second is what the gate delays leave over, and the lead is there to make it small.

## Cells

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um unless the table says otherwise. Sizes are W in um.

| Cell | Devices |
|---|---|
| hs_precharge | PMOS 1.0 from VDD to BL and to BLB, and an equaliser PMOS 1.0 between them, all on PCHB |
| hs_write_driver | stacks of WLEN, WE and data NMOS, each 1.0, on BL (data gate DB) and on BLB (data gate D), and an inverter for DB. D high pulls BLB low and writes a 1 |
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

benches/read_path.py writes and runs one deck for a corner, trim code, replica load and WLEN edge. It runs outside signoff, on a corner given with `--corner`, because signoff has no bench for this part yet.

The bit column is column 3, the mid-span column of the first strap span, cut out of the extracted hs_sram16x16 by hasp_strap/column.py. The cut keeps every device of the column, the whole R and C network of VDD, VSS and the word lines, and the access devices of the other fifteen columns on the two rows that are read, so that each open word line carries a full row of gates. Coupling to every other net (the neighbouring bitlines and the other columns' cells) goes to VSS, since those nets sit at a supply during a read.

The replica column is the extracted BL wire of the same column with an hs_replica cell at each of the 16 places where a bitcell's access device sat. k of them have their word line on WLI, spread evenly, and the others have it at VSS. The replica word line has no wire of its own in the study, because the replica column is not drawn yet. RBL has three hs_precharge instances, with their second bitline on the replica cells' RBLB.

The other fifteen columns are present as periphery on the shared nets, each with a write driver on WLW, a sense amplifier on SE and an output latch. Their sense amplifiers see bench sources of VDD and VDD less 100 mV, so that they resolve at once. All 16 row drivers hang on WLI.

The bench sources stand in for the controller with fixed times. Each edge is given as its 10 to 90% time, and the ramp of each source is 1.25 times that.

| Event | Time |
|---|---|
| PCHB rises (cycle start) | 300 ps, 2100 ps, and 3900 ps after the second read |
| WLEN rises | 150 ps after PCHB |
| WLEN falls | 900 ps after it rose |
| PCHB falls | 50 ps after WLEN falls |
| precharge, PCHB low | 700 ps |
| address moves from row A to row B | 100 ps after the first PCHB fall |
| edges | WLEN 20 ps or 100 ps, every other source 50 ps |

So the cycle is 1.8 ns. Row 0 holds a 1 and row 15 a 0, every other cell of the column holds a 1, and DOUT starts at 0. The first read (row 0) drives DOUT to 1 and the second (row 15) back to 0. The bench fails when DOUT is not within 10% of the supply of each read's data at the end of its cycle.

| Figure | Meaning |
|---|---|
| split_mv | BL against BLB at the sense amplifier when SE crosses half the supply, second read |
| wl_to_se_ps | word line of row 15 at half the supply, at the row driver, to SE at half |
| wl_to_dout_ps | the same word line to DOUT at half |
| lead_ps | WLI at half to the word line at half |
| untracked_ps | DET at half to SE at half |
| detector_mv | how far RBL has fallen when DET crosses half |
| slew_mv_per_ps | the falling bitline's slope over the 50 ps before SE |
| rbl_low_mv_N | VDD less RBL where the PCHB ramp after read N starts |
| bitline_diff_mv_N, bitline_low_mv_N | BL against BLB, and VDD less the lower of the two, at the same moment |
| rbl_kick_mv_N | how far RBL rises during that PCHB ramp |
| c_bl_ff, c_rbl_ff | capacitance of BL and of RBL at VDD with the precharge off, from a 1 MHz AC run |
| detector_threshold_mv | how far RBL must fall from VDD for DET to cross half in a DC sweep |

`--load halved` halves every load on the replica bitline: 8 replica cells, k of them active, on the wire at half its R and C, half the padding and half of each trim unit's capacitor. `--load column_halved` halves the replica column's own cells and wire only. One deck a run, one thread a deck.

`make study-read-path` runs the bench at every trim code, both WLEN edges and all three loads at the corners in READ_PATH_CORNERS (typical in this note), with k and the padding one step either side of the design, 64 runs in all, and writes doc/studies/read_path.csv. With 8 runs at once on this machine it took 17 minutes 38 seconds. Each figure below comes from that table, from the run of `make study-read-path` committed with this note.

## The typical corner

At a WLEN edge of 20 ps:

| Code | split_mv | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps | rbl_low_mv_1 |
|---|---|---|---|---|---|---|---|---|
| 0 | 96.6 |  | 52.7 | 92.0 | 8.8 | 296.6 | 580.8 | 0.2 |
| 1 | 105.0 | 8.5 | 57.7 | 100.4 | 10.4 | 319.5 | 601.6 | 0.8 |
| 2 | 113.7 | 8.7 | 62.9 | 109.1 | 12.2 | 343.0 | 623.1 | 1.9 |
| 3 | 122.3 | 8.6 | 68.1 | 117.7 | 14.0 | 366.3 | 644.6 | 3.6 |
| 4 | 131.1 | 8.9 | 73.8 | 126.7 | 16.4 | 390.4 | 667.0 | 6.1 |
| 5 | 139.5 | 8.4 | 79.1 | 135.2 | 18.6 | 413.2 | 688.4 | 8.9 |
| 6 | 147.9 | 8.3 | 84.5 | 143.6 | 21.1 | 435.8 | 709.6 | 12.4 |
| 7 | 156.0 | 8.1 | 89.9 | 151.8 | 23.8 | 457.9 | 730.4 | 16.2 |

At a WLEN edge of 100 ps:

| Code | split_mv | Step | Every load halved | Column's load halved | Untracked part | wl_to_se_ps | wl_to_dout_ps | rbl_low_mv_1 |
|---|---|---|---|---|---|---|---|---|
| 0 | 96.5 |  | 52.6 | 92.0 | 8.7 | 296.5 | 580.6 | 0.2 |
| 1 | 105.0 | 8.4 | 57.7 | 100.4 | 10.4 | 319.3 | 601.3 | 1.0 |
| 2 | 113.6 | 8.6 | 62.9 | 109.0 | 12.2 | 342.7 | 622.7 | 2.4 |
| 3 | 122.1 | 8.5 | 68.1 | 117.6 | 14.1 | 365.8 | 644.0 | 4.4 |
| 4 | 130.9 | 8.8 | 73.7 | 126.4 | 16.6 | 389.6 | 666.1 | 7.3 |
| 5 | 139.2 | 8.3 | 79.0 | 134.8 | 18.9 | 412.1 | 687.2 | 10.5 |
| 6 | 147.3 | 8.2 | 84.5 | 143.1 | 21.6 | 434.4 | 708.1 | 14.3 |
| 7 | 155.3 | 8.0 | 89.8 | 151.2 | 24.4 | 456.0 | 728.4 | 18.5 |

The untracked part is twice the split with every load halved, less the split. The lead is 170.0 ps at a 20 ps edge and 169.9 ps at 100 ps, at every code, because WLI is the one net that both paths start from. Where each PCHB ramp starts, BL and BLB lie within 0.95 mV of each other and within 14.7 mV of VDD at every code and edge, and RBL within 18.6 mV of VDD. RBL is furthest down at code 7, where the three replica precharge devices have the most load to restore. With the design's load the PCHB ramp then lifts RBL by 25 to 39 mV through the gate overlap of those devices, most at code 0, where RBL carries the least load, so the next read starts with RBL above VDD.

### Against the Split budget

Every target of the Split budget holds at the typical corner at both WLEN edges.

| Target | Limit | Typical corner |
|---|---|---|
| split at code 0 | 85 to 110 mV | 96.6 mV at 20 ps, 96.5 mV at 100 ps |
| split at code 7 | at least 140 mV | 155.3 mV at 100 ps, 156.0 mV at 20 ps |
| step between codes | at most 15 mV, monotonic | 8.0 to 8.9 mV, every step upwards |
| untracked part | at most 30 mV | 8.7 to 24.4 mV |
| every load halved, at the code calibration picks | below 70 mV | code 2 (113.7 mV, the closest to 110 mV) gives 62.9 mV |
| RBL at each PCHB rise | within 50 mV of VDD | within 18.6 mV |
| BL against BLB at each PCHB rise | within 10 mV | 0.95 mV |

Halving only the replica column's own load moves the split by 4.6 mV at code 0, because it takes only 6.9 fF off the 148.6 fF on RBL. That is why the fault replica_load_halved halves every load on the replica bitline.

The halved load does not halve C_rbl exactly. At code 0 it falls from 148.6 fF to 83.0 fF, because the trim switches, the detector input, the replica precharge and the active cells' diffusions are not halved.

## Chosen sizes

| Parameter | Value | Reason |
|---|---|---|
| padding | 120 fF on BL, BLB and RBL (hs_bl_pad) | the plan's starting point. It slows the bitline to 0.33 mV/ps, so a gate delay that the replica does not track costs little split |
| k | 7 active replica cells | the only value that meets both ends of the trim range at the typical corner (lever table below) |
| lead | 170 ps | one NAND3 with 0.6 um NMOS and one word-line inverter. It covers most of the detector's lag and the SE buffer, so the untracked part stays at 9 to 24 mV |
| detector threshold | 508 mV below VDD in a DC sweep (DET at half when RBL is at 0.69 V) | a PMOS of 4 um against an NMOS of 0.5 um sets the switching point high and gives the PMOS enough current to pull DET up fast. In the read, DET crosses half when RBL has fallen by 706 mV at code 0, because RBL keeps falling while DET rises |

The trim unit is an NMOS gate of 1.0 x 1.35 um, about 19 fF with its switch. Seven units add 134 fF to the 149 fF of RBL at code 0, which moves the split by 59.5 mV in steps of 8 to 9 mV.

The levers were tried in the plan's order on the same bench. Each row changes one lever from the design at a WLEN edge of 20 ps.

| Lever | Code 0 | Code 7 | Code 0, every load halved | wl_to_se_ps at code 0 |
|---|---|---|---|---|
| design: padding x1, k = 7 | 96.6 | 156.0 | 52.7 | 296.6 |
| k = 6 | 113.5 | 184.0 | 63.2 | 342.5 |
| k = 8 | 83.7 | 134.9 | 44.7 | 261.7 |
| padding x0.75 (90 fF) | 97.8 | 173.8 | 53.8 | 244.6 |
| padding x1.25 (150 fF) | 95.0 | 142.8 | 51.4 | 347.2 |

k = 6 puts code 0 above 110 mV, and k = 8 puts code 0 below 85 mV and code 7 below 140 mV. The padding moves the split at code 0 by under 3 mV, because it loads BL and RBL alike. Less padding gives a faster read and a wider trim range, with steps of 10.9 mV, and more padding narrows the trim range towards the 140 mV limit. We keep 120 fF until the next issue has run the other corners, because the padding is what keeps the untracked part small when the gate delays and the cell current move apart.

The first sizes, with a detector of 1.0 um PMOS and 0.5 um NMOS driving a NAND2 of 2 um devices, gave 168 mV at code 0 with k = 6, and DET crossed half only when RBL had fallen by 864 mV. That came from runs of this bench on working copies of the schematics, which are not kept.

## Hand check

tests/test_read_path.py sets the split at code 0 beside the hand formula at the top of this note, with every term read from the same run. At a WLEN edge of 20 ps, dV_det = 705.6 mV, C_rbl = 148.6 fF, C_bl = 140.7 fF, k = 7, slew = 0.332 mV/ps, t_untracked = 129.9 ps and t_lead = 170.0 ps give 106.4 mV of tracked split, less 13.3 mV, so 93.1 mV against 96.6 mV simulated, 3.6% low. The 100 ps run gives 93.2 mV against 96.5 mV. The test passes within 25%, and fails when the lead is taken with the wrong sign (206 mV) or when k or C_rbl is doubled.

## What this note does not cover

The study runs at the typical corner only. The other four corners, the split analysis over them, the write and precharge timing, and the sizes of the write driver and the precharge come in the next issue. None of these cells is drawn yet, and the replica word line has no wire in the study. The bench's controller has fixed times, so the shortest cycle here is the bench's 1.8 ns and not yet the controller's.
