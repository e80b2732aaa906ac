# hasp-strap

hasp-strap draws SG13G2 1.2 V memory cells with klayout.db and tiles them into hs_sram16x16, a 16 x 16 bit SRAM with ground straps, replica-bitline self-timing and a 3-bit sense-enable trim. The cells of a row share ground through the knee contact of each pull-down and the Metal1 ground line, so the cell beside a ground strap sees a knee imbalance V_edge = I_cell (2 R_k + N/2 R_g) that an isolated bitcell never shows. Every stability figure is therefore taken on extracted layout with the real ground network.

The library holds the central cells, the strapped array, the drawn self-timing path (the replica cell and its column, the switched trim load, the detector, the WLEN buffer, the row driver and the bitline padding) and the latch sense amplifier in its guard ring. The rest of the column periphery (precharge, write driver and output latch) exists as hand-written schematics in cells/, sized by the read-path study at schematic level (doc/read_path.md), and is not drawn yet.

| Cell | Content |
|---|---|
| hs_bitcell | 6T cell, 2.67 x 2.77 um pitch, knee contacts shared with the mirrored neighbours |
| hs_dummy | the bitcell with its word line at VSS, Q at VSS and QB at VDD |
| hs_replica | the bitcell with QB tied to VDD and its word line stopped short of the cell edges, 2.67 x 2.77 um pitch |
| hs_strap | ground-strap column: Metal1 ground and VDD lines through Via1 to Metal2 straps, a ptap1 and an N+ well tie |
| hs_span8x2 | one strap span of 8 bit columns between two straps, with a dummy column outside each, in two mirrored rows |
| hs_replica2x16 | the replica column of 16 hs_replica, 7 of them on the Metal4 replica word line, and one bit column beside it, between two straps |
| hs_replica_trim | the switched replica bitline load of 1, 2 and 4 units and a fixed load, 5.34 x 9.67 um, with its own ptap1 and N+ well tie |
| hs_rbl_detect | the replica bitline detector, the SE driver gated by PCHB and the DONE buffer, 5.34 x 10.12 um, with its own ptap1 and N+ well tie |
| hs_wlen_buffer | the WLEN input inverter and its two output branches, WLI for the replica word line and the row drivers and WLW for the write drivers, 5.34 x 4.95 um, with its own ptap1 and N+ well tie |
| hs_row_driver | the row decoder NAND3 of PA, PB and WLI and the word-line inverter, 5.56 um wide at the row pitch, which it takes as a parameter, with its own ptap1 and N+ well tie |
| hs_bl_pad | the gate-capacitor padding of one bitline, about 120 fF, 2.67 x 6.855 um at the column pitch, with its own ptap1 and N+ well tie |
| hs_sense_amp | the latch sense amplifier of one bit column, 2.67 x 11.975 um at the column pitch: its NMOS pair in one strip placed dummy, A, B, B, A, dummy inside a closed guard ring on VSS, the tail, and the isolation, cross-coupled and reset PMOS, with an N+ well tie |
| hs_guard_ring | the closed ring of substrate tap from Activ, pSD, Cont and Metal1 that hs_sense_amp draws around its pair, drawn alone around the same box |
| hs_sram16x16 | 16 x 16 bits, a strap every 8 columns, a dummy ring and a Metal4 power grid; the periphery comes later under this name |

Signoff runs six benches of ours at every corner of the specification, and the offset bench over 40 mismatch samples at the typical corner.

| Bench | What it measures |
|---|---|
| cellsnm | read and hold butterflies of the extracted lone bitcell |
| rowread | knee voltages of every cell of row 0 in a full-row read of the extracted array, and the worst knee imbalance beside a strap |
| snm | read SNM of the strap-side and mid-span cells of row 0 in a full-row read of the extracted array, All-Low and All-High data |
| write | N-curves and write trips from BL and from BLB of the same two cells, each side from the value it must overwrite |
| hold | retention voltage of the data-holding sequence on row 0, bisected for All-Low and All-High data |
| leak | standby current of the whole array with every word line low and the bitlines at VDD |
| offset | input offset of the lone extracted sense amplifier, bisected on the bitline differential |

doc/bitcell.md gives the sizing study, the cell layouts and the lone extracted cell. doc/ground.md gives the array, its ground network against the hand model, the in-array read SNM, the strap span study, the fault pulldown_to_access_width and the run times. doc/write.md gives the write margin and the N-curves, and doc/retention.md the data-holding sequence, the trajectory diagrams, retention under mismatch and the standby current. doc/read_path.md gives the read path at schematic level, its sizes, the split at five corners against the Split budget, the write and precharge timing with the controller's minimum precharge time, and the trim sweep and the lead on the drawn read path against its schematics. doc/periphery.md gives the sense amplifier, its layout and guard ring, the guard ring check, its offset bench, and the offset against the split's lower limit and the Pelgrom estimate. doc/design_review.rst keeps the review findings and what covers each.

## Set-up

The project needs the chip machine's tools on PATH: KLayout, ngspice, Magic, Netgen and the sign-off command `signoff`, with the ihp-sg13g2 kit under $PDK_ROOT (default /opt/pdk), and python3 with its venv module.

On a fresh machine:

    make          # build/venv, every GDS in build/gds and every generated netlist in build/netlist
    make test     # pytest, the detector threshold check, the guard ring check and
                  # signoff run signoff/sram16x16.toml, failing when any of them fails

`make` creates a virtual environment in build/venv that sees the packages of python3, and installs into it those of requirements.txt that python3 lacks. It works the same where python3 is the system's externally managed Python, which refuses a plain `pip install`. Every make target and every bench that signoff runs uses build/venv.

`signoff` is the sign-off of this project. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows of signoff/pending, each with its reason. .ci/run installs what CI uses, prints signoff/pending and calls `make test`.

## Other targets

| Target | What it does |
|---|---|
| `make study-sizing` | the bitcell sizing study at schematic level, writing doc/studies/bitcell_sizing.csv |
| `make study-ground` | rowread on the extracted array at three corners, writing doc/studies/ground_rowread.csv |
| `make study-snm-positions` | snm at every cell of the rows in ROWS (default all) at three corners, JOBS runs at once, writing doc/studies/snm_positions.csv |
| `make study-runtime` | one DC sweep and one read transient on the extracted array with KLU and with the sparse solver, writing doc/studies/runtime.csv |
| `make study-span` | hs_sram16x16 at spans 4, 8 and 16: rowread and snm at three corners, and signoff's LU.a and LU.b, writing doc/studies/strap_span.csv and doc/figures/strap_span_knees.png |
| `make study-pulldown-width` | drain current of the kit's NMOS at 0.30 and 0.15 um width |
| `make study-write-positions` | write at every cell of row 0 at three corners, one run a cell, writing doc/studies/write_positions.csv |
| `make study-leak` | leak at three corners, writing doc/studies/leakage.csv |
| `make study-hold` | hold at three corners with HOLD_STEPS (default 6) halvings of the bracket, writing doc/studies/hold.csv |
| `make study-hand` | the hand checks of the write trip and the standby current from lone transistors, writing doc/studies/hand_checks.csv from the two tables above |
| `make study-kit-cell` | hasp_strap/studies/kit_cell.py on the kit's RM_IHPSG13_1P_64x64_c2_bm_bist.gds, printing the pitch of one bit in its array and the bounding boxes of its bitcell and half cell |
| `make study-trajectory` | trajectory diagrams of the strap-side cell at three corners, writing doc/figures/trajectory_CORNER.png and doc/studies/trajectory.csv |
| `make study-retention-mismatch` | hold on the strap-side and mid-span cells over 40 mismatch samples at the typical corner, writing doc/studies/retention_mismatch.csv |
| `make study-hold-settle` | the hold bench's settled state against a 2 us hold transient at the slow and fast corners, writing doc/studies/hold_settle.csv |
| `make study-read-path` | benches/read_path.py on the extracted bit column with the periphery schematics, at every trim code, both WLEN edges and three replica loads, at the corners in READ_PATH_CORNERS (default tt, ss, ff, sf and fs), with k and the padding one step either side of the design at tt, writing doc/studies/read_path.csv and the Split budget's figures in doc/studies/read_path_budget.csv |
| `make guard-ring` | the guard ring check on every cell that holds a matched pair, today hs_sense_amp. It is part of `make test` and the check of the fault guard_ring_removed |
| `make detector-threshold` | the DC switching point of the extracted hs_rbl_detect against its schematic at three corners, failing beyond 10 mV. It is part of `make test`, and DETECTOR_TABLE names its CSV |
| `make trim` | benches/trim.py on the drawn read path at every trim code, tt, ss and ff and both WLEN edges, each corner judged by split.py, writing doc/studies/trim_drawn.csv and the judged figures in doc/studies/trim_drawn_report.csv. It runs outside CI |
| `make clean` | removes build/ |

## Layout

| Path | Content |
|---|---|
| hasp_strap/tech.py | every layer number and layout rule the library uses |
| hasp_strap/devices.py | the kit's PCells, contacts, vias and pins |
| hasp_strap/gds.py | reads a GDS file with klayout.db and refuses a missing file or one that is not GDS |
| hasp_strap/cells/ | one module a cell |
| hasp_strap/build.py | writes build/gds/CELL.gds, run under `klayout -zz -r` |
| hasp_strap/netlist.py | types out the array schematics |
| hasp_strap/ground.py | the R_eff and V_edge hand model |
| hasp_strap/tile.py | the floorplans and drawings of hs_sram16x16 and hs_replica2x16, and the columns of hs_span8x2 |
| hasp_strap/rowdeck.py | the full-row read decks behind rowread, snm and write |
| hasp_strap/column.py | one bit column cut out of the extracted tile, and the replica column built on its bitline wire |
| hasp_strap/readpath.py | the read-path decks, their figures and the hand split |
| hasp_strap/detector.py | the detector's DC switching point, drawn against schematic |
| hasp_strap/hold.py | the data-holding sequence and its bisection, behind hold and the retention studies |
| hasp_strap/offset.py | the Pelgrom estimate of the sense amplifier's offset from the kit's threshold mismatch |
| hasp_strap/analysis/ | butterfly (static noise margin), knees (knee nodes by connectivity), drc_report (LU items of signoff's report.json), ncurve (N-curve figures and write trips), divider (the divider line of a trajectory diagram) and split (the step, the monotonicity and the calibration code of a trim sweep) |
| hasp_strap/checks/ | guard_ring, which asks for one closed ring of ptap on VSS around every NMOS gate of a matched pair, a rule that LVS cannot see and no rule deck of the kit holds. `python3 -m hasp_strap.checks.guard_ring GDS [--cell NAME] [--pair SL,SLB] [--ground VSS]` exits 0 on a closed ring, 1 on a finding and 2 when the file or the pair cannot be read. tests/cases/guard_ring_cases.py draws its planted cases |
| hasp_strap/studies/ | drivers of the make study targets |
| cells/ | schematics, hand-written but for hs_span8x2.spice, hs_replica2x16.spice and hs_sram16x16.spice, which netlist.py writes |
| benches/ | ngspice decks and their scripts. read_path.py runs outside signoff, on a corner given with --corner, with --drawn-cells naming which extracted cells replace their schematics, and trim.py runs it over the trim codes |
| signoff/ | sign-off configuration, the locked limits and the pending list, and span.toml, which the span study runs on the array at other spans |

A run of `CI=true bash .ci/run` on a fresh clone of commit ede118c, as a new user with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, held to two cores with taskset and nothing else running, took 30 minutes 54 seconds, the set-up of build/venv included. Signoff's spec group took 1218 s of it and its faults group 598 s. doc/ground.md gives the time of each sign-off group and bench.
