# Retention and standby current

The hold bench finds the lowest supply at which every cell of row 0 of the extracted hs_sram16x16 keeps its data through the data-holding sequence of Kato et al., "SRAM Cell Stability Under the Influence of Parasitic Resistances and Data Holding Voltage as a Stability Prober", section II-C. The specification's row retention asks for at most 0.6 V for the worst cell. The leak bench measures the standby current of the whole array. This note gives the sequence, the figures at the three corners, the trajectory diagrams, retention under mismatch and the standby current.

## Data-holding sequence

The row is written at the corner's supply V_op (1.20 V at typical, 1.08 V at slow and 1.32 V at fast), VDD is lowered to V_hold with every word line low, and the array is held there until its storage nodes have settled. Then VDD is restored, and after a recovery time the row's word line opens with the bitlines at VDD. Every cell must still hold its data when the word line has closed again.

| Phase | Time | VDD and bitlines | Word line of row 0 |
|---|---|---|---|
| hold | before t = 0 | V_hold | low |
| restore | 0 to 1 ns | ramp from V_hold to V_op | low |
| recovery | 1 to 2 ns | V_op | low |
| read | 2.00 to 3.05 ns | V_op | high, 50 ps edges, open for 1 ns |
| check | 3.5 ns | V_op | low |

The other word lines stay low throughout. The bitlines follow VDD, as they do while the precharge is on, and stay at VDD while the word line is open. That read is harsher than a real one, in which the bitlines float from the precharge and the low side droops.

**Hold time.** The bench takes the settled state as an operating point at V_hold, reached from the written data through a nodeset, rather than as the end of a hold of fixed length. At -55 C the leakage that settles the nodes is weak, so a hold of nanoseconds can leave charge that restores a cell which has in fact lost its state (case 3 of the second review). The operating point stands for a hold long enough for every node to settle, however long that is at the corner. The section on hold time below compares it with a 2 us hold transient.

**Recovery time.** 1 ns. The paper warns that a read soon after the supply returns can upset a cell whose high node has not yet recharged through its load, there a poly-Si resistor above 1 Tohm with a charge-up time over 10 ns. Our load is the pull-up PMOS. In the run of the strap-side cell at typical just above its retention voltage, the high node is at 1.159 V when the ramp ends and within 1 mV of VDD 75 ps later, so 1 ns lies well inside the paper's case of a long recovery. The cell decides its value during the ramp itself: both nodes rise together until VDD is near 1 V and then part.

**Restore ramp.** 1 ns, far faster than a supply regulator ramps. We expect a slower ramp to be gentler, because it gives the cell more time to regenerate at low VDD, but no slower ramp was run.

### Checks

Each V_hold tried is judged in two runs.

1. The settled state. An operating point at V_hold with the written data as nodeset. Every cell of the row must hold the written value with Q and QB at least half of V_hold apart. The small asymmetry of an extracted cell powers a cell that has lost its state back up into one value, so for one of the two data values a check after the restore alone would count a lost cell as held. If any cell fails here, the read is not run.
2. The restore and read. A transient from the same nodeset, whose first point must lie within 1 mV of the settled state. After the word line has closed, every cell must hold the written value with Q and QB at least half of V_op apart.

A V_hold holds when both pass. Both data values are run, All-Low (Q low in every cell) and All-High, because which cell of a span is the weakest depends on the data (Kato et al., section II-C).

### Bisection

The bisection starts from the bracket 0 to 0.6 V, the specification's limit, and halves it at each step. Neither end is tried. The retention voltage is the lowest V_hold found to hold, so it is never below the true value and at most one final bracket width above it. If no step holds, the bench fails rather than report the top of the bracket. In CI the bench takes 4 steps for each data value, 37.5 mV of resolution, and `make study-hold` takes 6 (HOLD_STEPS), 9.4 mV. retention_v is the higher of the two data values.

## Results

The figures come from doc/studies/hold.csv, which `make study-hold` writes with the hold bench at 6 steps, every cell of row 0 judged.

| Corner | All-Low | All-High | retention_v |
|---|---|---|---|
| typical | 75.0 mV | 75.0 mV | 75.0 mV |
| slow | 84.4 mV | 84.4 mV | 84.4 mV |
| fast | 56.2 mV | 56.2 mV | 56.2 mV |

The specification's 0.6 V is met at every corner by a factor of 7 or more. In each bisection every V_hold that failed lost all 16 cells of the row at once in the settled state, and no cell was upset by the read after a settled state that held. So neither the strap position nor the data value moves the retention voltage by as much as one final bracket, 9.4 mV. The retention voltage of a cell without mismatch is this low because the two inverters of a symmetric cell keep a loop gain above one down to a few times kT/q. Mismatch decides the worst cell of a real array, and the mismatch section below gives it.

In CI the bench takes 4 steps, 37.5 mV of resolution. The CI runs of commits ef77f7b and dba2b05 gave retention_v = 75.0, 112.5 and 75.0 mV at typical, slow and fast. Each lies at or above the figure of the study and within 37.5 mV of it, as the coarser bisection must.

## Hold time

`make study-hold-settle` holds the array at V_hold for 2 us in a transient, after writing it at V_op and lowering VDD in 1 ns, and compares Q and QB of the strap-side and mid-span cells at the end with the bench's settled operating point (doc/studies/hold_settle.csv). V_hold is 0.3 and 0.15 V, the first two steps of every bisection.

| Corner | V_hold | Largest difference at 2 us | Within 10 mV, counted from VDD reaching V_hold |
|---|---|---|---|
| slow | 0.30 V | 0.0005 mV | 16 ns |
| slow | 0.15 V | 0.27 mV | 492 ns |
| fast | 0.30 V | 0.0001 mV | 12 ns |
| fast | 0.15 V | 9.5 mV | 1920 ns |

At the slow, hot corner the operating point agrees with the end of the 2 us hold within 0.3 mV at both points, well inside 10 mV. At the fast, cold corner and 0.15 V the low node is still 9.1 mV below ground after 2 us. Lowering VDD pulled it negative through the cell's capacitance, and at -55 C the leakage that brings it back is weak. A hold of fixed length would therefore judge the cold corner with charge left on its nodes, which is what the operating point avoids.

## Retention under mismatch

A cell without mismatch holds its data far below the 0.6 V row, so local mismatch decides the worst cell. `make study-retention-mismatch` runs the hold bench's bisection on the strap-side cell (column 0) and the mid-span cell (column 3) of row 0 at the typical corner, over 40 mismatch samples with the fixed seeds 1 to 40, both data values, 5 steps (18.75 mV). Each sample draws the kit's local mismatch of every transistor of the array (section mos_tt_mismatch of cornerMOSlv.lib with .option seed). The figure is ours and gates nothing. It is the highest retention voltage over the samples, in doc/studies/retention_mismatch.csv.

The worst sample, seed 24 with All-High data, needs 187.5 mV, against 75.0 mV for the array without mismatch at the same corner (Results above). Over the 40 samples the higher of the two data values lies between 75.0 and 187.5 mV, with a median of 131.2 mV, and All-Low data peaks at 168.8 mV. That is still more than three times below the 0.6 V row. In 34 of the 40 samples the two data values differ by one or more steps, because mismatch makes each cell prefer one value, and it holds that value to a lower V_hold than the other. Forty samples of two cells are a small part of a 256-bit array, so the tail of the distribution is not known from this run, and no Monte Carlo of the whole array at the slow and fast corners was run.

## Standby current

benches/leak.py holds every word line low and every bitline at VDD, as with the precharge on, and takes the current that VDD and the bitline sources deliver at the operating point, with All-Low data in the array. It checks that every cell of rows 0 and 15 holds the data. standby_leakage is a stretch row of the specification with no limit, so signoff prints it at each corner. The figures below come from doc/studies/leakage.csv, which `make study-leak` writes with the same bench.

| Corner | Whole array | From the bitlines | Power | Per bit |
|---|---|---|---|---|
| typical | 5.19 nA | 0.91 nA | 6.23 nW | 24.3 pW |
| slow | 28.2 nA | 6.67 nA | 30.5 nW | 119 pW |
| fast | 7.32 nA | 0.26 nA | 9.66 nW | 37.7 pW |

The array holds 324 cells, 256 bitcells and 68 dummies, and all of them leak, so the power per bit is the array's power over the 256 bits. The kit's own macro RM_IHPSG13_1P_256x8_c3_bm_bist gives 24.75 nW at typical, 163.3 nW at slow and 58.70 nW at fast in its Liberty, which is 12.1, 79.8 and 28.7 pW for each of its 2048 bits, periphery included. Our array alone draws about twice as much per bit at typical, 1.5 times as much at slow and 1.3 times at fast. Our cells take 7.40 um2 a bit at pitch against the kit's 3.01 um2 (measured on the kit's GDS by `make study-kit-cell`, doc/bitcell.md), and our periphery is not drawn yet, so the figures are not yet like for like.

The fast corner draws more than the typical one although it is 80 degrees colder, because gate tunnelling, not the off-current, is the largest term there. The hand check below shows it.

### Hand check

hasp_strap/studies/hand.py simulates each of the six transistors of a held cell alone with the kit's models, with every terminal at its hold bias (Q low, word line low, bitlines at VDD), and sums what the VDD terminals deliver. Times the 324 cells, that is the hand figure. doc/studies/hand_checks.csv, written by `make study-hand`, holds each term.

| Corner | Off-currents only | All six transistors | Bench | All six over bench |
|---|---|---|---|---|
| typical | 3.33 nA | 5.45 nA | 5.19 nA | 1.05 |
| slow | 27.7 nA | 28.3 nA | 28.2 nA | 1.00 |
| fast | 0.94 nA | 7.93 nA | 7.32 nA | 1.08 |

The off-currents are those of the pull-up over the low node, the pull-down under the high node and the access device on the low node, each with the full supply across it. They account for nearly all of the current at the hot slow corner, but at the cold fast corner the gate current of the on pull-down, 18.7 pA a cell with its gate at 1.32 V, is larger than all three together. tests/test_hand.py holds the sum of all six within 20% of the bench at every corner, which a factor of 2 in the bench or the cell count would break.

## Trajectory diagrams

`make study-trajectory` draws the trajectory diagram of the strap-side cell, row 0 and column 0, at each corner (doc/figures/trajectory_typical.png, trajectory_slow.png and trajectory_fast.png, with the points in doc/studies/trajectory.csv). This is the cell that Kato et al. find the least stable with All-Low data. The word line of row 0 is open, the bitlines are held at VDD, VDD is at V_op and the rest of the array holds All-Low data. Each start point is set on Q and QB by .ic, and a 1 ns transient shows which stable point the cell reaches. A start point still undecided after 1 ns is run again for 3 ns, and one undecided then fails the study. No start point needed the second run.

The start points form a grid of 64. Q takes 8 values from 0 V to V_op, and QB takes 0 V and the 7 values halfway between those of Q. The offset keeps every start point except the origin off the diagonal, where a nearly symmetric cell sits on its divider line and takes long to decide. The divider line is drawn through the midpoints of the grid edges whose two ends reach different stable points (hasp_strap/analysis/divider.py), so it is known to half a grid step, 86 mV at typical.

At all three corners the divider line lies on the diagonal within that half step. The one point off it is near the origin: the cell started at Q = QB = 0 V reaches Q high at every corner, while from QB at half a step above Q it reaches QB high. So the strap-side cell, left without a state, prefers Q high, and the divider line crosses the QB axis between 0 V and half a step. A knee imbalance of 2 to 4 mV at the strap side (doc/ground.md) moves the line by far less than the grid resolves.

Over each diagram lie two runs of the data-holding sequence with All-Low data, at V_hold just above and just below the retention voltage of this cell alone, from a bisection of 6 steps. The square marks where the word line opens.

| Corner | Just above, held | Just below, lost |
|---|---|---|
| typical | 75.0 mV | 65.6 mV |
| slow | 84.4 mV | 75.0 mV |
| fast | 56.2 mV | 46.9 mV |

Both runs start near the origin, because at V_hold both nodes are within tens of mV of ground, and they climb along the diagonal while VDD ramps. Just above the retention voltage, the settled cell keeps QB a few tens of mV above Q and the two nodes part toward QB high before the ramp ends. Just below it, Q and QB have settled the right way round but less than half of V_hold apart (12.6 and 45.3 mV at typical), and the cell still powers up into Q high, its preferred value. So the hold bench's test of half of V_hold is not too strict: at every corner the cell just below it flipped on the ramp. By the time the word line opens, both runs sit at their stable points, so the recovery time changes nothing here.

With All-High data the same preference would restore the written value, and a check after the read alone would count that cell as held. That is why the hold bench judges the settled state at V_hold first.
