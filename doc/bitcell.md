# hs_bitcell

The 6T bitcell of hs_sram16x16, drawn under ordinary SG13G2 logic rules: two pull-down NMOS, two access NMOS and two pull-up PMOS (sg13_lv_nmos, sg13_lv_pmos), all placed as the kit's PCells. This note gives the sizing study, the layout of the cell and of the cells that surround it in the array (hs_dummy, hs_strap and hs_span8x2), the ground network of the drawn row, and the first figures from the extracted cell.

## Sizing study

The sizing was set at schematic level, before layout, by `make study-sizing`, which runs `python3 -m hasp_strap.studies.sizing --out build/study/sizing`. The study writes one ngspice deck per corner and sizing point into a folder of its own under build/study/sizing/, runs ngspice in batch with one thread (four runs at a time), and writes the table doc/studies/bitcell_sizing.csv. Every figure in this section comes from that table, and so from `make study-sizing`. The cell is an isolated schematic cell with ideal supplies and no wiring. The in-array figures that the specification judges come from the benches on the extracted tile. There the real ground network moves these figures, and at the cell beside a strap it costs read stability (Kato et al., "SRAM Cell Stability Under the Influence of Parasitic Resistances and Data Holding Voltage as a Stability Prober", section II-A).

What the study measures:

- read_snm_mv: the read butterfly, with the word line and both bitlines at VDD. A source forces Q and QB is read, then QB is forced and Q is read, in 1 mV steps. The loop is not cut, because the source overrides the inverter. The figure is the side of the largest square in the smaller lobe (Seevinck), from hasp_strap.analysis.butterfly.
- hold_snm_mv: the same butterfly with the word line low.
- write_margin_bl_mv: the cell holds Q = 1, the word line is high and BLB is at VDD. BL is swept down from VDD in 1 mV steps, and the figure is the BL voltage at which the cell flips. write_margin_blb_mv is the mirror case: the cell holds Q = 0 and BLB is swept. The two are identical in every run, as a symmetric schematic must make them, so only the BL case is tabled. Any asymmetry will come from the layout, and the write bench on the extracted tile will show it.
- i_read_ua: the current out of BL with BL and the word line at VDD and Q low, that is the access device in series with the pull-down.

The corners are:

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt | tt | 1.20 V | 25 C |
| ss | ss | 1.08 V | 125 C |
| ff | ff | 1.32 V | -55 C |
| sf | sf | 1.20 V | 25 C |
| fs | fs | 1.20 V | 25 C |
| ff hot low | ff | 1.08 V | 125 C |
| sf hot low | sf | 1.08 V | 125 C |

tt, ss and ff are the corners of the specification. sf and fs are the skewed corners. The two hot low-supply crossings sit outside the specification and only inform the choice. fast-hot-low is the design review's worst write case for a long access device, and sf-hot-low turns out to be the worst write case here.

The sizing points are:

- The plan's grid: pull-down 0.30/0.13, access and pull-up 0.15 um wide, access length 0.13, 0.18 or 0.26 um, and pull-up length 0.13 or 0.18 um.
- The fault pulldown_to_access_width (the pull-down shrunk to 0.15/0.13), with the chosen 0.13 um access and once more with a 0.26 um access.
- One reference point with a 0.5 um access. The design review ruled it out (R1 note), and it is kept only to repeat the review's check of the set-up.

### Check of the set-up

- Read current: at tt the plan's access 0.15/0.13 gives 53.9 uA, against the plan's 54 uA. The slow and fast corners give 28.2 and 90.1 uA, against 28 and 90 uA.
- Reference point: the 0.5 um access gives a write trip of 168.5 mV at ss and 113.5 mV at ff hot low, against the design review's 169 and 113 mV.
- Fault at the review's sizing: pulldown_to_access_width gives a read SNM of 211.0 mV at tt, against the review's 211 mV.

No figure differs from the plan or the review by more than 0.5 uA or 0.5 mV. The write trip of the DC sweep was also compared once with a slow transient ramp of BL (0.1 V/us), in a run outside the make target that is not kept. At ss with access 0.15/0.26 the cell flipped at the same BL voltage as the DC sweep found.

### Read SNM (mV, `make study-sizing`)

| Point | Pull-down, access, pull-up (W/L, um) | tt | ss | ff | sf | fs | ff hot low | sf hot low |
|---|---|---|---|---|---|---|---|---|
| **ax0.13_pu0.13** (chosen) | 0.30/0.13, 0.15/0.13, 0.15/0.13 | 228.2 | 206.9 | 242.5 | 255.9 | 201.7 | 163.2 | 214.2 |
| ax0.13_pu0.18 | 0.30/0.13, 0.15/0.13, 0.15/0.18 | 216.7 | 201.9 | 223.0 | 243.4 | 192.1 | 140.0 | 198.9 |
| ax0.18_pu0.13 | 0.30/0.13, 0.15/0.18, 0.15/0.13 | 241.2 | 216.6 | 257.8 | 267.5 | 215.4 | 175.8 | 222.9 |
| ax0.18_pu0.18 | 0.30/0.13, 0.15/0.18, 0.15/0.18 | 230.2 | 211.6 | 239.0 | 255.8 | 206.0 | 153.5 | 208.5 |
| ax0.26_pu0.13 | 0.30/0.13, 0.15/0.26, 0.15/0.13 | 259.1 | 231.9 | 278.3 | 282.4 | 236.0 | 199.9 | 238.8 |
| ax0.26_pu0.18 | 0.30/0.13, 0.15/0.26, 0.15/0.18 | 248.6 | 226.9 | 260.2 | 271.4 | 226.7 | 178.6 | 225.4 |
| pd_at_access_width | 0.15/0.13, 0.15/0.13, 0.15/0.13 | 211.0 | 199.6 | 209.3 | 242.4 | 178.2 | 142.8 | 205.5 |
| pd_at_access_width_ax0.26 | 0.15/0.13, 0.15/0.26, 0.15/0.13 | 242.3 | 222.2 | 247.6 | 267.7 | 214.0 | 180.7 | 228.6 |
| ax0.50_pu0.13_ref | 0.30/0.13, 0.15/0.50, 0.15/0.13 | 304.1 | 271.3 | 328.9 | 321.4 | 285.4 | 252.8 | 279.9 |

### Write margin (mV, BL swept, `make study-sizing`)

| Point | Pull-down, access, pull-up (W/L, um) | tt | ss | ff | sf | fs | ff hot low | sf hot low |
|---|---|---|---|---|---|---|---|---|
| **ax0.13_pu0.13** (chosen) | 0.30/0.13, 0.15/0.13, 0.15/0.13 | 402.5 | 346.5 | 467.5 | 338.5 | 464.5 | 403.5 | 311.5 |
| ax0.13_pu0.18 | 0.30/0.13, 0.15/0.13, 0.15/0.18 | 454.5 | 380.5 | 539.5 | 400.5 | 505.5 | 472.5 | 372.5 |
| ax0.18_pu0.13 | 0.30/0.13, 0.15/0.18, 0.15/0.13 | 390.5 | 343.5 | 449.5 | 313.5 | 461.5 | 393.5 | 297.5 |
| ax0.18_pu0.18 | 0.30/0.13, 0.15/0.18, 0.15/0.18 | 456.5 | 388.5 | 537.5 | 393.5 | 513.5 | 478.5 | 374.5 |
| ax0.26_pu0.13 | 0.30/0.13, 0.15/0.26, 0.15/0.13 | 352.5 | 313.5 | 408.5 | 267.5 | 431.5 | 334.5 | 248.5 |
| ax0.26_pu0.18 | 0.30/0.13, 0.15/0.26, 0.15/0.18 | 436.5 | 372.5 | 516.5 | 368.5 | 497.5 | 443.5 | 348.5 |
| pd_at_access_width | 0.15/0.13, 0.15/0.13, 0.15/0.13 | 415.5 | 359.5 | 481.5 | 352.5 | 478.5 | 415.5 | 321.5 |
| pd_at_access_width_ax0.26 | 0.15/0.13, 0.15/0.26, 0.15/0.13 | 372.5 | 334.5 | 427.5 | 290.5 | 451.5 | 350.5 | 266.5 |
| ax0.50_pu0.13_ref | 0.30/0.13, 0.15/0.50, 0.15/0.13 | 185.5 | 168.5 | 230.5 | 82.5 | 281.5 | 113.5 | 50.5 |

### Read current (uA, `make study-sizing`)

| Point | Pull-down, access, pull-up (W/L, um) | tt | ss | ff | sf | fs | ff hot low | sf hot low |
|---|---|---|---|---|---|---|---|---|
| **ax0.13_pu0.13** (chosen) | 0.30/0.13, 0.15/0.13, 0.15/0.13 | 53.9 | 28.2 | 90.1 | 47.5 | 59.5 | 45.8 | 32.2 |
| ax0.13_pu0.18 | 0.30/0.13, 0.15/0.13, 0.15/0.18 | 53.9 | 28.2 | 90.1 | 47.5 | 59.5 | 45.7 | 32.2 |
| ax0.18_pu0.13 | 0.30/0.13, 0.15/0.18, 0.15/0.13 | 48.5 | 25.2 | 82.5 | 42.3 | 54.3 | 41.9 | 29.0 |
| ax0.18_pu0.18 | 0.30/0.13, 0.15/0.18, 0.15/0.18 | 48.5 | 25.2 | 82.5 | 42.3 | 54.3 | 41.9 | 29.0 |
| ax0.26_pu0.13 | 0.30/0.13, 0.15/0.26, 0.15/0.13 | 42.4 | 21.8 | 73.0 | 37.0 | 47.5 | 35.7 | 25.0 |
| ax0.26_pu0.18 | 0.30/0.13, 0.15/0.26, 0.15/0.18 | 42.4 | 21.8 | 73.0 | 37.0 | 47.5 | 35.7 | 25.0 |
| pd_at_access_width | 0.15/0.13, 0.15/0.13, 0.15/0.13 | 48.1 | 25.2 | 79.6 | 42.3 | 52.8 | 40.9 | 28.9 |
| pd_at_access_width_ax0.26 | 0.15/0.13, 0.15/0.26, 0.15/0.13 | 39.7 | 20.4 | 67.5 | 34.6 | 44.1 | 33.2 | 23.5 |
| ax0.50_pu0.13_ref | 0.30/0.13, 0.15/0.50, 0.15/0.13 | 30.1 | 15.1 | 53.1 | 26.5 | 33.4 | 23.7 | 17.1 |

### Hold SNM (mV, `make study-sizing`)

The word line is low, so the access length does not enter. Every point with the 0.30/0.13 pull-down and the 0.13 pull-up gives the first row, and every point with the 0.18 pull-up gives the second.

| Point | Pull-down, access, pull-up (W/L, um) | tt | ss | ff |
|---|---|---|---|---|
| **ax0.13_pu0.13** (chosen) | 0.30/0.13, 0.15/0.13, 0.15/0.13 | 486.5 | 442.0 | 515.1 |
| ax0.13_pu0.18 | 0.30/0.13, 0.15/0.13, 0.15/0.18 | 483.8 | 439.1 | 514.9 |
| pd_at_access_width | 0.15/0.13, 0.15/0.13, 0.15/0.13 | 486.8 | 449.2 | 505.8 |

### Choice

The chosen sizing is pull-down 0.30/0.13, access 0.15/0.13 and pull-up 0.15/0.13, the plan's first sizing.

- Read SNM. The cell gives 228.2 / 206.9 / 242.5 mV at tt / ss / ff, and 201.7 mV at fs, the lowest of the five process corners. That is twice the 100 mV row. The hand model of the drawn row (see Ground network below) puts the edge imbalance near 2 mV, so the ground network has little of that margin to take. A longer access buys 25 to 36 mV more (0.26 um gives 259.1 / 231.9 / 278.3 mV), which the cell does not need.
- Write margin. The write trip is 402.5 / 346.5 / 467.5 mV at tt / ss / ff and 311.5 mV at sf hot low, the worst case of the study, so it stays more than 110 mV above the 200 mV row everywhere. A longer access lowers it (0.26 um gives 248.5 mV at sf hot low), and the 0.5 um reference collapses to 168.5 mV at ss, as the design review found.
- Read current. The cell gives 53.9 / 28.2 / 90.1 uA at tt / ss / ff, the figures that the read path budget of the plan is built on. A 0.26 um access would take 22% of it, which lengthens the replica discharge at the slow corner from about 600 to about 760 ps.
- Area. The access gates set the width of the NMOS strip. At 0.13 um the cell pitch is 2.67 um, and at 0.26 um it would be 2.93 um, 10% more area.
- Pull-up. A 0.18 um pull-up raises the write trip, which is not short, and costs 5 to 21 mV of read SNM, so the pull-up stays at 0.15/0.13.

The one weak point of this sizing lies outside the specification. At ff with 1.08 V and 125 C the read SNM falls to 163.2 mV, still well above the row.

### The fault pulldown_to_access_width

The figure that predicts the fault is read_snm_mv of the point pd_at_access_width: the chosen cell with its pull-down shrunk to the access width, 0.15/0.13.

- At tt / ss / ff it gives 211.0 / 199.6 / 209.3 mV, only 7 to 33 mV below the chosen cell, because the kit's narrow devices carry more current per width.
- Its lowest figure at a process corner is 178.2 mV, at fs.

At schematic level the fault does not break the 100 mV read_snm row. To break it, the array would have to take about 100 mV from the cell, far more than the 20 mV edge_imbalance row allows the ground network to cost. On the extracted array the faulted cells keep 197.7 mV at the slow corner (doc/ground.md), so the fault survives and stays on the pending list with that figure.

## Layout

The cell is 2.67 um wide and 2.77 um tall, 7.40 um2 at pitch (`make`, which prints each cell's pitch and drawn size, and tests/test_layout.py, which repeats the sums from the layout rules). It tiles mirrored about both axes. The A half holds the pull-down DA, the access device TA, the pull-up PA, the node Q and the bitline BL on the left, and the B half is its mirror image on the right.

| Layer | Use in the cell |
|---|---|
| Activ | one horizontal NMOS strip (knee, DA, Q, TA, BL on each half) and one PMOS strip (VDD, PA, Q) |
| GatPoly | the inverter gates, run straight from the NMOS to the PMOS strip; two branches for the cross-couple; a bar that joins TA and TB below the NMOS strip |
| Metal1 | the ground line along the bottom edge, the VDD line along the top edge, the knee and VDD stubs on the side edges, the storage nodes, the pads under the bitline and word-line vias |
| Metal2 | BL and BLB, vertical and the full cell height; the pad of the word-line strap |
| Metal3 | the word line, horizontal and the full cell width, strapped to the poly bar in the middle of every cell |

From the bottom up:

- The ground line takes the lower 0.16 um of the cell, and the mirrored row below draws the other half, so the line is 0.32 um wide in the array.
- The word-line strap sits in the middle of the cell, between the ground line and the NMOS strip: a contact on the poly bar, Via1, a Metal2 pad between the bitlines and Via2 to the Metal3 word line.
- The NMOS strip starts 0.845 um up. The pull-down sources (the knee nodes) sit on the left and right cell edges, so mirrored neighbours in a row share one knee contact, and a Metal1 stub on the edge takes it down to the ground line. The bitline vias stand beside the bitline heads, over the access gates, on a Metal1 pad that reaches the heads' contacts. That moves BL and BLB 0.2 um out from the middle, so that the Metal2 pad of the word-line strap clears them by 0.26 um.
- Between the strips, the gate of each inverter reaches the opposite storage node through a poly branch ending in a contact pad: gate A to QB on the lower branch, gate B to Q on the upper one. The branches must clear the access devices' endcaps and each other's pads by 0.18 um, and that sets the 0.965 um between the strips. The NWell rules alone would allow 0.62 um.
- The PMOS strip starts 2.11 um up, with the pull-up sources on the cell edges, shared like the knees, and the VDD line along the top edge, shared with the mirrored row above. The NWell and pSD run the full width of the cell from the PMOS strip to the top edge, so that they join those of the neighbours in both directions.

The cell has no taps. It labels VDD on its NWell (NWell.pin) and VSS on the substrate (text on layer 40/25) besides its metal pins, and the sign-off configuration takes those pieces as joined by the level above (`joined = ["VDD", "VSS"]`). The lone cell then passes lvs, and its drc fails only on the latch-up rules LU.a and LU.b, which a tapless array cell must fail. Those two items stay open as 'tool:' rows of signoff/pending, and hs_span8x2 stands in.

### Area

The stretch row bitcell_area asks for at most 6 um2, and the cell misses it. signoff prints 9.94 um2 for hs_bitcell.area_um2, because it measures the bounding box of the lone cell, and the NWell reaches 0.46 um past each side edge to enclose the shared pull-up source heads. The figure that sets the density of the array is the pitch, 7.40 um2. Three choices cost the area, and each would have to change to reach 6 um2:

- The kit's one-gate PCells draw a 0.3 um head on every source and drain, with poly endcaps of 0.18 um (0.30 um device) and 0.105 um (0.15 um device) on both sides.
- The word line is strapped to Metal3 in every cell, and the strap's Metal1 pad must clear the ground line by M1.e (0.22 um), because the shared line is wider than 0.3 um.
- The cross-couple is two poly branches one above the other, which makes the gap between the strips 0.345 um taller than the NWell rules need.

The kit's own bitcell RM_IHPSG13_1P_BITKIT_CELL takes 2.81 x 1.07 um at pitch in the kit's SRAM macro RM_IHPSG13_1P_64x64_c2_bm_bist, 3.01 um2 a bit, which is less than half of our pitch. Its bounding box is 3.11 x 1.99 um, 6.19 um2, larger than the pitch because the cells overlap their neighbours, much as our NWell does. The kit draws the cell as two half cells RM_IHPSG13_1P_BITKIT_CELL_SUB of 1.76 x 1.99 um, one turned by 180 degrees, so the half cell's bounding box is not the area of a bit. `make study-kit-cell` measures these figures with hasp_strap/studies/kit_cell.py on that macro's GDS. It takes the row pitch from the two cells of RM_IHPSG13_1P_BITKIT_CELL_2x1 and the column pitch from the placements of that pair in RM_IHPSG13_1P_BITKIT_16x2_SRAM.

### hs_dummy

The dummy is the bitcell drawn with its word-line pad tied down to the ground line and without the Metal2 and Metal3 of the strap, Q tied to the ground line and QB to the VDD line. Its access devices never open, so it loads a bitline like a bitcell but never switches. In a dummy row it sits on the bitlines of its column. In hs_span8x2 the dummy columns keep their own bitlines as the ports BL_DUMMY_LEFT, BLB_DUMMY_LEFT, BL_DUMMY_RIGHT and BLB_DUMMY_RIGHT, for the tile to tie.

### hs_strap

The strap column is 1.72 um wide and one bitcell row tall. The row's Metal1 ground and VDD lines run through it, and each drops through two Via1 to a vertical Metal2 strap, 0.38 um wide (VSS on the left, VDD on the right). A ptap1 of 0.78 x 0.78 um sits on the ground line and an N+ tie of 1.0 x 0.3 um with three contacts sits on the VDD line. Both are centred on the row's edge, so that the mirrored row above or below shares them, and the NWell of the strap joins the NWell bands of the bitcells on both sides.

The N+ tie is drawn from Activ, Cont and Metal1 instead of with the kit's ntap1 PCell. ntap1 always draws nBuLay under the tap, and Magic's extraction deck takes any P+ Activ within 1.05 um of a small nBuLay island inside NWell for the emitter of a pnpMPA. Beside the strap that is the source head of a pull-up, so with ntap1 the first extraction of hs_span8x2 found two pnpMPA and five pull-ups too few. Keeping the heads 1.05 um away would need a strap about 3.9 um wide.

hs_strap holds no device, and signoff's lvs refuses a schematic without devices. That item stays open as a 'tool:' row, and the lvs of hs_span8x2, which holds two strap columns (four instances) between bitcells, stands in.

### hs_span8x2

The span array is a dummy column, a strap, 8 bit columns, a strap and a dummy column, in two rows mirrored about their shared VDD line: 30.14 x 5.54 um at pitch, 31.06 x 6.38 um drawn. Its columns are placed by the tiler of hs_sram16x16 (hasp_strap/tile.py), so bit column 0 is mirrored as in the array (doc/ground.md). Its schematic cells/hs_span8x2.spice is typed out by `python3 -m hasp_strap.netlist` from the floorplan in hasp_strap/cells/span.py, and the sign-off run checks that the committed copy equals the one just built ([[rebuilt]]). In `signoff run signoff/sram16x16.toml` it passes drc on every rule, LU.a and LU.b included, and lvs with 120 devices and 24 ports. The middle of the span lies 4 x 2.67 + 0.86 = 11.5 um from the nearest tie, within the 20 um of LU.a and LU.b.

## Ground network of the drawn row

The hand model in hasp_strap/ground.py counts the row from the layout (`python3 -m hasp_strap.ground --from-layout --span 8 --icell-ua 53.9`):

| Figure | Value | How it is counted |
|---|---|---|
| R_k | 17.57 ohm | one 17 ohm knee contact, and a Metal1 stub 0.16 um wide and 0.835 um long from the contact to the ground line (5.2 squares at 110 mohm) |
| R_g | 0.918 ohm | 2.67 um of ground line, 0.32 um wide where two rows share it |
| R_eff | 38.8 ohm | 2 R_k + N/2 R_g with N = 8 |
| V_edge | 2.09 mV | R_eff times the read current of 53.9 uA at the typical corner from the sizing study |

The contact dominates R_k, and R_eff is 18 times smaller than in the 0.8 um array of Kato et al. (702 ohm, Table I), because the salicided Activ and the Metal1 ground line leave only the contact. Magic's extraction leaves out the silicided Activ resistance, so the hand model does too. On the extracted tile the rowread bench measures 2.11 mV at the typical corner, 2% above this figure, and doc/ground.md sets the two side by side.

## Extracted cell

The bench cellsnm (benches/cellsnm.sp with benches/cellsnm.py) runs the read and hold butterflies on the extracted lone bitcell with wire resistance (`parasitics = "rc"`). Two copies of the cell are simulated, one with Q forced and QB read and one the other way round, because ngspice cannot move a source between sweeps. The forcing sources are the bench's only ideal elements. The figures print as the stretch rows cell_read_snm and cell_hold_snm of `signoff run signoff/sram16x16.toml`, and `signoff sim signoff/sram16x16.toml cellsnm --corner CORNER` gives one corner.

| Corner | Read SNM, extracted | Hold SNM, extracted | Read SNM, schematic (`make study-sizing`) |
|---|---|---|---|
| typical | 227.8 mV | 486.5 mV | 228.2 mV |
| slow | 206.7 mV | 442.0 mV | 206.9 mV |
| fast | 241.8 mV | 515.0 mV | 242.5 mV |

The extracted cell agrees with the schematic within 0.3%, well inside the 20% that the two may differ. The lone cell carries only 2.9 fF of wiring (hs_bitcell.wiring_fF), and its read current does not flow through a shared ground line, so the isolated butterfly cannot show what the array costs. doc/ground.md gives the in-array figures.
