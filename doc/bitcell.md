# hs_bitcell

The 6T bitcell of hs_sram16x16, drawn under ordinary SG13G2 logic rules: two pull-down NMOS, two access NMOS and two pull-up PMOS (sg13_lv_nmos, sg13_lv_pmos).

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

At schematic level the fault does not break the 100 mV read_snm row. To break it, the array would have to take about 100 mV from the cell, far more than the 20 mV edge_imbalance row allows the ground network to cost. The fault is expected to survive and to stay on the pending list with the figure that its run reaches, once the snm bench on the tile exists.
