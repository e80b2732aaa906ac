Design review
=============

The first table keeps the faults R1 to R8 that the review of the plan found
before any design work, and R13, found later when the plan's own layout
checks were compared with the rules that signoff's drc runs: the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. The second table keeps S1 to S3 of the second review, which
read the plan with nothing simulated. Each of them names the rule that its
part must follow when it is built, and the rule also stands in the reason of
that part's row in signoff/pending until the part is built. The third table
keeps R9 to R12 of the third review, which looked for failures in ordinary
operation and at mode changes of the read and write paths, with short
schematic runs where a number decided the case. It has the same columns as
the first table. "Not built yet" means that a later part of the project
builds the covering test, and names it. Where the part is built, the status
names the bench and the document that cover the case.

.. list-table:: Faults found by the review of the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - At code 0 the split at sense enable is already 320 to 460 mV, far
       above the 200 mV limit. The replica does not track the detector and
       SE buffer delays, and a trim that only adds delay can never bring the
       split down into the window.
     - high
     - About 120 fF of padding on every bitline and on the replica bitline,
       k = 6, and a replica word line that runs 60 to 90 ps ahead of the
       addressed one, hiding the detector and buffer delays. The trim
       becomes switched load on the replica bitline. Targets at each corner:
       85 to 110 mV at code 0, at least 140 mV at code 7.
     - Partly built: ``make study-read-path`` runs the schematic read path
       on an extracted bit column at codes 0 to 7, at tt, ss, ff, sf and fs
       and WLEN edges of 20 ps and 100 ps, and prints split_mv. With 120 fF
       of padding, k = 7, a lead of 108 to 258 ps and a fixed replica load
       of 1.0 x 0.30 um, code 0 gives 89.1 to 105.4 mV and code 7 146.1 to
       176.1 mV (doc/read_path.md). The fixed load was added when the SE
       inverter, drawn in five fingers, had taken code 0 at ss to 83.0 mV,
       and shortened from 0.8 um when the word-line paths were drawn.
       ``make trim`` runs every code at tt, ss and ff on the drawn replica
       path, WLEN buffer, row drivers and padding, and every target it
       judges holds, with code 0 at 89.4 to 105.7 mV and code 7 at 144.0 to
       173.6 mV. Not built yet: the sense bench on the extracted tile.
   * - R2
     - Halving the replica load shortens only the tracked part of the
       split, so from a calibrated 130 mV the split falls only to 84 to
       96 mV, still inside the 80 mV limit, and the fault
       replica_load_halved goes unseen.
     - high
     - Calibrate near 120 mV and keep the untracked part small with the
       lead, so that the halved load lands below 70 mV at the calibrated
       code. Better tracking also steadies the split over corners; nothing
       is weakened.
     - Partly built: the read-path study prints the split with every load
       on the replica bitline halved at every code, corner and WLEN edge.
       At the code that hasp_strap/analysis/split.py picks it is 57.8 to
       62.3 mV, and the untracked part is at most 22.4 mV
       (doc/read_path.md). Not built yet: the [[fault]] run of
       replica_load_halved with the committed codes at three corners.
   * - R3
     - With the write driver gated by the registered WE alone, it keeps
       pulling through the precharge after a write: BL stops at 0.74 to
       0.90 V with 63 to 189 uA a column, the next read of opposite data in
       that column returns the written data, and a second write of opposite
       data with a 300 ps pulse fails at the slow corner.
     - high
     - WLEN is in the write driver's stack, so the driver lets go when the
       word line closes; PCHB stays low for a minimum time; a new cycle
       starts only once DONE is low. (The plan also dropped WE with WLEN;
       S1 below keeps WE high until DONE is low instead.)
     - Not built yet: the pattern bench at each corner, with row 0 written
       0x5555 and then row 15 read holding 0xAAAA, two writes of opposite
       data in a row, and every bitline within 50 mV of VDD when PCHB rises.
   * - R4
     - SE fires in a write too, and the open isolation gates pass the driven
       bitline to the sense amplifier, so DOUT takes the written data in
       every write. That breaks the interface, the Verilog model and
       Liberty, and an access bench whose DOUT already holds the value read
       sees no edge.
     - medium
     - The output latch loads only when SE is high and WE is low (which
       needs WE held high to the end of the cycle, S1 below).
     - Not built yet: the co-simulation that reads row A (data X), writes
       row B (not X) and finds DOUT still X, and an access bench that reads
       data opposite to what DOUT holds.
   * - R5
     - A trim unit built from gate stages (35, 54 and 88 ps at ff, tt and
       ss) moves the split by 100 to 150 mV, more than the whole 90 to
       190 mV calibration window, so adjacent codes jump over it and
       calibration finds no code.
     - medium
     - The step is set in mV of split, at most 15 mV and monotonic at every
       corner, and built as binary-weighted replica load (one unit of about
       10% of the replica load moves the split by about 8 mV). Calibration
       fails and says so when no code fits.
     - Partly built: the read-path study runs every code and gives steps
       of 7.7 to 10.5 mV, each upwards, at tt, ss, ff, sf and fs from
       switched replica load (doc/read_path.md). hasp_strap/analysis/split.py
       judges the step and the monotonicity and picks the calibration code,
       and its tests include no fitting code and codes that straddle the
       window, both of which fail. Not built yet: the trim sweep on the
       extracted tile and calibration itself.
   * - R6
     - The kit's DRC reports LU.a and LU.b on a lone pair of transistor
       PCells without taps, so every tapless primitive fails, and nothing
       in the tile ties the NWell of the periphery PMOS. Our own latch-up
       check measured LU.b only.
     - high
     - Every periphery primitive carries its own ptap and ntap. The
       bitcell, dummy and replica cell are checked between hs_strap taps in
       the array hs_span8x2, which must pass every rule; alone they keep
       only LU.a and LU.b open as pending rows starting 'tool:', because
       signoff checks a tapless cell only as a row cell, which needs a LEF
       site and a routed block. The latch-up check measures LU.a as well.
     - Built: ``signoff run`` passes hs_span8x2 on every rule, LU.a and
       LU.b included, while the lone hs_bitcell and hs_dummy keep LU.a and
       LU.b as pending rows starting 'tool:'. hs_strap ties the NWell with
       an N+ tie of its own rather than the kit's ntap1, whose nBuLay makes
       Magic extract the neighbouring pull-up sources as pnpMPA. The array
       hs_sram16x16 passes drc on every rule, LU.a and LU.b included. The
       project's own latch-up check and its planted cases were dropped by
       R13, because signoff's drc measures LU.a and LU.b with the kit's
       deck. hs_replica keeps LU.a and LU.b open as the same kind of
       pending rows, and hs_replica2x16, its column of 16 cells between
       hs_strap taps with a bit column beside it, passes every rule.
       hs_replica_trim, hs_rbl_detect, hs_wlen_buffer, hs_row_driver and
       hs_bl_pad carry a ptap1 and an N+ well tie of their own and pass
       every rule alone. hs_sense_amp has its guard ring for a ptap and an
       N+ well tie under its VDD rail, and passes every rule alone. Not
       built yet: drc of the precharge, the write driver and the output
       latch.
   * - R7
     - The first bench list does not fit CI: at 16 ms per transient
       iteration and 85 ms per DC point on one thread for a 2,052-transistor
       schematic array, the benches need about 63 CPU minutes at three
       corners, Monte Carlo 14 and the faults at least 12, which is over
       60 minutes on 2 cores before extraction makes the netlist larger.
     - high
     - Short forms in CI: the strap-side and mid-span cells only, both SNM
       curves from one run with steps refined near each lobe, hold
       bisection from a bracket, and KLU tried. Full sweeps are make
       targets.
     - Built: ``make study-runtime`` times one DC sweep and one 2 ns read
       transient on the extracted array with KLU and with the sparse
       solver, and doc/ground.md records those times and the minutes of
       every signoff group of a 2-core CI run. The snm bench in CI runs
       the strap-side and mid-span cells of row 0 with both patterns, both
       curves of all cells in one run, with KLU. It sweeps in 20 mV steps
       and does not refine near the lobes, because 20 mV steps cost under
       0.5 mV of SNM on the lone cell. ``make study-snm-positions`` sweeps
       every position. The hold bench bisects from a bracket of 0 to 0.6 V
       in 4 steps for each data value, and skips the restore and read of a
       step whose settled state has already lost a cell. The write bench
       runs the same two cells as snm. doc/retention.md records the minutes
       of both. Not built yet: Monte Carlo of the read SNM.
   * - R8
     - With the pull-down shrunk to the access width (0.15/0.13 both), a
       lone schematic cell still has about 211 mV of read SNM at the
       typical corner, so the fault pulldown_to_access_width will probably
       not break the 100 mV row.
     - medium
     - None: the design is not weakened to catch a fault. The fault is
       built as written, and if it survives it stays listed as a miss with
       the figure it reached.
     - Built: the bitcell sizing study gives the schematic
       read SNM with the pull-down at access width (figure in
       doc/bitcell.md, made by ``make study-sizing``). The [[fault]] entry
       pulldown_to_access_width runs at three corners in ``signoff run``.
       The faulted array keeps 197.7 mV at the slow corner, so the fault
       survives and stays on the pending list with its figures
       (doc/ground.md).

   * - R13
     - The plan had the project write its own latch-up and wide-metal
       checks. On the drawn array both would measure LU.a, LU.b and the
       spaces beside wide lines (M1.e, M1.f and the same rules up to
       TopMetal2), which signoff's drc already judges on every layout with
       the kit's deck, so the project would keep a second judge of rules
       that signoff checks.
     - medium
     - The two checks are dropped. signoff's drc measures the rules, and
       the strap span study reads the LU items of signoff's report.json at
       each span beside the distance to the nearest tie counted from the
       cell pitches. The guard-ring check stays, because no rule of the
       kit's deck covers it.
     - Built: ``make study-span`` runs ``signoff run signoff/span.toml -D
       span=N --only drc`` at spans 4, 8 and 16 and reads its report with
       hasp_strap/analysis/drc_report.py. LU.a and LU.b pass at spans 4
       and 8 and fail at span 16, on the same side of 20 um as the counted
       distances in doc/ground.md. The drc logs of those runs show the
       kit's deck executing M1.e to M5.f and TM2.bR.
       hasp_strap/checks/guard_ring.py is written and runs on hs_sense_amp
       in ``make test``. Its planted cases are in tests/cases/, and the
       faults guard_ring_removed and guard_ring_gap, the second clean in
       DRC and LVS, must make it fail (doc/periphery.md).

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 8 32 12 48

   * - Row
     - Failing case
     - Status
     - Rule the part must follow when it is built
   * - S1
     - Every write overwrites DOUT. At the end of a write the controller
       drops WLEN and WE together, but SE stays high until precharge resets
       the replica bitline, so for a while SE is high with WE low and the
       output latch loads the written data.
     - partly built. The schematic hs_out_latch loads only when SE is
       high and WE is low. Not built yet: the controller hs_ctrl and its
       Icarus test (the Verilog part), and the pattern bench.
     - At the end of a write the controller drops only WLEN, which releases
       the write driver, and keeps WE high until DONE is low. The output
       latch loads only when SE is high and WE is low. The pattern bench
       checks DOUT after every write.
   * - S2
     - The write bench tests only one storage node: it sweeps BL alone, so
       a cell that writes badly through BLB, or at another position in the
       row, passes.
     - built (benches/write.py, doc/write.md)
     - The write bench sweeps BL and BLB in turn, each from the opposite
       stored value, at every position of the row (short form in CI: the
       strap-side and mid-span cells, both sides), and reports the lowest
       trip voltage.
   * - S3
     - The retention bench can pass any cell: charge left on the storage
       nodes keeps the data through a short hold, because at -55 C the
       leakage is too small to discharge the high node in that time.
     - built (benches/hold.py, doc/retention.md)
     - The hold at V_hold lasts until the storage nodes reach their DC
       state, which the bench checks rather than assumes; then VDD is
       restored and the row is read. Both data values are run and the
       higher retention voltage is reported.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R9
     - Nothing in the plan precharged the replica bitline, so after the
       first read SE and DONE stayed high and the next cycle never started.
       With one bit-column precharge device on it, the review's runs at ss
       found the replica bitline only at 0.71 V (code 4) or 0.60 V (code 7)
       of 1.08 V when PCHB rises, and the next read's split falls to about
       30 to 55 mV. When SE falls, the sense amplifier also releases its
       latched 0 V node onto the bitline, which leaves 34 mV between BL and
       BLB 200 ps later at ss. Every planned bench judged only a first read
       from the DC state.
     - high
     - The replica bitline has its own precharge, sized for the code-7
       load. PCHB stays low for a minimum time counted from DONE low, and
       the controller raises an error flag when DONE does not fall in time.
       SE is the detector output gated by PCHB. Reset PMOS devices on both
       latch nodes of the sense amplifier take PCHB as their gate, because
       devices driven by SE would be on through the whole read and pull the
       bitlines up through the open isolation gates. Benches and
       calibration read after a read of the opposite data at the shortest
       cycle.
     - Partly built: ``make study-read-path`` reads one extracted bit
       column twice and then writes it, each cycle timed from DONE with the
       minimum precharge time of one 1.5 ns clock cycle from DONE low, and
       prints rbl_low_mv, bitline_low_mv and bitline_diff_mv at each PCHB
       rise. At all five corners RBL and every bitline are within 1.6 mV of
       VDD and BL within 0.07 mV of BLB (doc/read_path.md). The replica
       bitline has three hs_precharge instances. Not built yet: the pattern
       bench that bounds both figures on the extracted tile, and the Icarus
       test of hs_ctrl with DONE stuck high (the Verilog part).
   * - R10
     - Calibrating up to 120 mV with the trim lets replica_load_halved
       escape at ss. Code 0 gives 106 mV, calibration picks code 2 at
       122 mV, and halving only the replica column's own load leaves
       81 mV, above the 80 mV limit.
     - high
     - The fault halves every load on the replica bitline, trim units
       included. Calibration aims at 110 mV, and the untracked part of the
       split is held to at most 30 mV, so the faulted split is at most half
       the target plus half the untracked part, 55 + 15 = 70 mV. The split
       with only the column's own load halved is printed as well.
     - Partly built: ``make study-read-path`` prints the split with every
       load on the replica bitline halved and with only the replica
       column's own load halved, at every trim code, at tt, ss, ff, sf and
       fs. Halving only the column's own load moves the split by 4.3 to
       5.0 mV (doc/read_path.md). Not built yet: the [[fault]] entry
       replica_load_halved with the committed trim codes at three corners,
       which comes with the replica column and calibration.
   * - R11
     - The lead is the difference of two gate paths from the WLEN pin, so
       it moves with the pin's edge. The review's runs gave 26, 40 and
       18 ps at a 20 ps edge and -35, -35 and -27 ps at a 1 ns edge (tt, ss
       and ff). 30 ps of lead is worth 6 to 19 mV of split, and in
       co-simulation the edge is a bench setting.
     - high
     - One drawn WLEN buffer, hs_wlen_buffer, drives the replica word line
       and every row driver, and the write drivers hang on a second branch.
       Liberty gives WLEN a maximum transition of 100 ps, and every bench
       states its WLEN edge.
     - Partly built: ``make study-read-path`` runs at WLEN edges of 20 ps
       and 100 ps and prints lead_ps, wl_to_se_ps and split_mv at each, at
       all five corners. The edge moves no split by more than 0.02 mV
       (doc/read_path.md). ``make trim`` runs the same bench at both edges
       at tt, ss and ff on the drawn WLEN buffer, row drivers, replica path
       and padding. There the lead grows by 2.4 to 13.6 ps, most at ss,
       from the replica column's Metal4 word line and the row drivers'
       wiring on WLI, and the edge still moves no split by more than
       0.02 mV. Not built yet: the sense bench on the extracted tile at
       both edges, and Liberty with WLEN's maximum transition of 100 ps
       (the views part).
   * - R12
     - A pattern bench that writes three rows and then reads them expects
       at each read what DOUT already holds. A read that never loads DOUT,
       because SE never fires, WE is still high or the gate of SE and not
       WE is broken, then leaves bit_errors at 0.
     - medium
     - Every read expects the complement of what DOUT holds before it, and
       a missing DONE edge or the error flag counts as an error.
     - Not built yet: the fault dout_not_loaded, which holds the output
       latch's load gate low and must fail spec:pattern, planted with the
       pattern bench.
