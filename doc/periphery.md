# Column periphery

This note covers the column periphery of hs_sram16x16 cell by cell, starting with the latch sense amplifier hs_sense_amp and its input offset. The sizes come from the read-path study at schematic level (doc/read_path.md), and each cell is drawn to its schematic in cells/. The precharge, the write driver and the output latch join this note as they are drawn.

## Sense amplifier

hs_sense_amp is a latch of two cross-coupled inverters with an NMOS tail. Two PMOS isolation gates connect the bitlines to the latch nodes SL and SLB while SE is low, and two PMOS reset devices pull both latch nodes to VDD while PCHB is low.

### How a read works

During precharge PCHB and SE are low. The bitlines sit at VDD, the reset devices hold SL and SLB at VDD, and the tail is off. PCHB then rises and the reset devices let go, so SL and SLB follow BL and BLB through the open isolation gates. The word line opens and one bitline falls by the split while the other stays at VDD. The specification's window for the split is 80 to 200 mV.

When SE rises, the isolation gates close and the tail turns on at the same edge. The cross-coupled pair then pulls down the latch node whose bitline had fallen, and the cross-coupled PMOS pull the other one back to VDD. SL low therefore means that BL was the low bitline. The output latch takes SL and SLB while SE is high, and SE falls again with PCHB at the end of the cycle.

### Ports

| Port | Direction | Function |
|---|---|---|
| BL, BLB | input | bitlines of the column |
| SE | input | sense enable. High closes the isolation gates and turns the tail on |
| PCHB | input | precharge, active low. Low resets SL and SLB to VDD |
| SL, SLB | output | latch nodes on the BL and BLB side, to the output latch |
| VDD, VSS | supply | supply and ground |

### Devices

All devices are sg13_lv_nmos and sg13_lv_pmos. W is the total width over all fingers.

| Devices | Type | W / L, um | Fingers | Gate | Between |
|---|---|---|---|---|---|
| XIBL, XIBLB | PMOS | 0.5 / 0.13 | 1 | SE | BL and SL, BLB and SLB |
| XPL, XPR | PMOS | 0.5 / 0.13 | 1 | SLB, SL | SL and VDD, SLB and VDD |
| XNL, XNR | NMOS | 1.0 / 0.26 | 2 | SLB, SL | SL and TAIL, SLB and TAIL |
| XDL, XDR | NMOS | 0.5 / 0.26 | 1 | VSS | dummies with drain and source on TAIL |
| XT | NMOS | 1.0 / 0.13 | 1 | SE | TAIL and VSS |
| XRL, XRR | PMOS | 0.5 / 0.13 | 1 | PCHB | SL and VDD, SLB and VDD |

The NMOS pair is the one pair at twice the minimum length, and its threshold mismatch sets most of the offset, as the sections below show. The reset devices take PCHB rather than SE, because a device that pulled the latch nodes up whenever SE is low would also pull the bitlines up through the open isolation gates during the whole read (doc/read_path.md).

### Layout

hs_sense_amp is drawn at the column pitch, 2.67 um wide and 11.975 um tall, so that one cell stands under each bit column. From the bottom up it holds the VSS rail, the guard ring with the NMOS pair inside, the tail, the isolation row, the cross-coupled row, the reset row and the well tie under the VDD rail. BL and BLB come in at the top on the bitcell's Metal2 tracks and jog to the isolation heads. SL and SLB run on Metal2 from the isolation row down over the ring to the bottom edge, where the output latch will take them. SE and PCHB cross the whole cell on Metal3, so that a row of cells joins them by abutment.

| Pin | Layer | Place |
|---|---|---|
| BL, BLB | Metal2 | top edge, x = 0.875 and 1.795 um, the bitcell's bitline tracks |
| SL, SLB | Metal2 | bottom edge, x = 0.825 and 1.845 um |
| SE | Metal3 | across the cell at y = 7.925 um |
| PCHB | Metal3 | across the cell at y = 10.47 um |
| VDD | Metal1 | rail across the top, over the N+ well tie |
| VSS | Metal1 | rail across the bottom, one piece with the guard ring |

The four fingers of the pair and the two dummies stand in one vertical strip of NMOS 0.5 um wide, with the gates across it. Here A is XNL (drain SL, gate SLB) and B is XNR (drain SLB, gate SL). The strip is three Activ segments, bottom up dummy and A, then B and B, then A and dummy. Both devices have their centroid at the middle of the strip, 3.195 um above the bottom edge, and each has one finger whose current flows up and one whose current flows down.

The segments are broken between A and B on purpose. In one unbroken strip the two B fingers would share one drain head, while the A fingers, which are not neighbours, would need two, so SL would carry twice the drain junction of SLB. With the breaks each device has two drain heads, the dummies share the outer TAIL heads as the schematic has them, and every finger sees the same surroundings: its drain at a segment end and a gate beyond its source.

The B gates are contacted on a Metal1 bus left of the strip, which is SL, and the A gates on a bus to the right, which is SLB. Each drain head runs to its bus and up through Via1 to its Metal2 line, and the TAIL heads go through Via1 to a Metal2 line in the middle, which runs up to the tail's drain. Only Metal2 leaves the ring. The dummies' gates are contacted on the left and tied to the ring by short Metal1 stubs.

In the PMOS rows the SL heads stand on one column at x = 0.825 um and the SLB heads on another at 1.845 um, joined on Metal1. The cross-coupled gates cross over each other's node, so PL's gate is contacted below its row and runs across to the SLB column, and PR's gate is contacted above its row and runs across to the SL column. The SE poly bar joins both isolation gates under their row, and the tail's gate runs up into it, so the tail needs no via of its own. The PCHB bar joins both reset gates and is contacted at both ends.

### Balancing the latch nodes

The first drawing had an offset of -12 mV without mismatch, against 0 mV for the schematic. SLB carried 0.16 fF more wiring capacitance than SL, because the SLB bus reached out to the A gates and ran 0.74 um longer beside the ring, and because PCHB was contacted on the right only, across the SLB column. Both buses now span the A gates, and the PCHB bar is contacted at both ends. That brought the offset without mismatch to -2.0 mV. The rest comes from the cross-coupled gates, whose straps sit on opposite sides of their row, so that SL passes nearer VDD and PCHB and SLB nearer SE.

| Wiring capacitance, fF | First drawing | Balanced |
|---|---|---|
| SL | 3.820 | 4.025 |
| SLB | 3.984 | 3.995 |
| SLB to VSS less SL to VSS | +0.126 | -0.011 |
| SLB to PCHB less SL to PCHB | +0.036 | -0.025 |
| SLB to SE less SL to SE | +0.030 | +0.030 |
| SLB to VDD less SL to VDD | -0.037 | -0.031 |
| offset without mismatch, typical, mV | -12.0 | -2.0 |

Each column sums the capacitors of build/extracted/hs_sense_amp.spice, which `signoff extract signoff/sram16x16.toml hs_sense_amp` wrote at commit b044fd9 (first drawing) and at commit 4ca663a (balanced). The offsets are the bench's runs on those netlists that the results below name.

### Guard ring

hasp_strap/cells/guard_ring.py draws the ring around a box: Activ 0.30 um wide with pSD 0.03 um past it on both sides, contacts on its centre line at a pitch of at least 0.34 um on the 5 nm grid, and Metal1 0.26 um wide, so that the corner contacts keep their 0.05 um endcap in both directions. In hs_sense_amp the box lies 0.53 um beside the strip, to clear the gate pads and the Metal1 around the bus vias, and 0.21 um beyond its ends, which is pSD.d plus the ring's pSD. The ring's bottom side is the VSS rail, and the tail's source and the dummies' gates land on it. The cell hs_guard_ring draws the same ring around the same box alone. It has no NWell and no device, so its ring is the only tap it needs. Signoff's lvs refuses a schematic without devices, so hs_guard_ring keeps a 'tool:' row on lvs, as hs_strap does, and the guard ring check and the lvs of hs_sense_amp stand in.

## Guard ring check

LVS cannot see the ring, because a tap is only a wire to the substrate, and no rule deck of the kit asks for one. hasp_strap/checks/guard_ring.py therefore reads the GDS and asks for one closed ring of ptap (Activ and pSD outside NWell, with Metal1 over it and a contact in it) that holds every NMOS gate of the named pair in one hole, touches none of them, and has its Metal1 on the ground net. A gate belongs to the pair when its poly is on one of the two named nets, SL and SLB by default, traced through contacts, Metal1, Via1 and Metal2 to a label. When the ring is open, the check closes it by sizing it out and back by half a distance, and the smallest distance at which a hole holds the pair is the width of the largest gap. Past 2.0 um it reports no ring.

`make guard-ring` runs it on every cell that holds a matched pair, today hs_sense_amp, and `make test` runs that target. It exits 0 on a closed ring, 1 on a finding and 2 when the file or the pair cannot be read. Every message of a finding names the guard ring.

| Layout | Message |
|---|---|
| hs_sense_amp as drawn | `hs_sense_amp: guard ring closed around 4 devices of SL, SLB, on VSS` |
| fault guard_ring_removed, the ring left out | `hs_sense_amp: no guard ring around the pair SL, SLB` |
| fault guard_ring_gap, a cut of 0.34 um in the left side | `hs_sense_amp: guard ring open, largest gap 0.340 um at (0.405, 3.195)` |

Each fault's entry in signoff/sram16x16.toml runs `make guard-ring` and expects the words of its message, "no guard ring around the pair" and "guard ring open, largest gap 0.340 um". The bare words "guard ring" would not do, because the passing message holds them too, and signoff refuses a fault whose expected words the clean run prints as well.

The gap fault is the case that only this check can catch. Its cut leaves the ring one piece of VSS, so the faulted layout is clean in DRC and matches its schematic, which a run of signoff's drc and lvs on the faulted GDS showed while the fault was written. The reported place agrees with the drawing in KLayout's coordinates: the ring's left side has its centre line at x = 0.555 - 0.30 / 2 = 0.405 um, and the cut is centred on the ring box, at y = (0.405 + 5.985) / 2 = 3.195 um.

tests/cases/guard_ring_cases.py draws the planted cases as plain rectangles at SG13G2 sizes, because GDS files are not committed, and tests/test_guard_ring.py runs them. They hold a closed ring, a gap of one contact pitch, no ring, a finger outside the ring, a ring on another net and one with no label, a gap of 0.01 um and a finger 0.01 um on either side of the ring's inner edge, two gaps of 0.34 and 0.68 um in both orders, a gap at the 2.0 um bound and just past it, a missing, a garbled and a truncated file, and files without a clear top cell or pair. In the gap case the test works out the width and place from the generator's own box edges and holds the check's report to them within 1 nm.

## Offset bench

benches/offset.py finds the input differential at which the latch of one hs_sense_amp changes its decision. Signoff runs it on the extracted cell alone, or on the schematic with `--schematic`, and outside signoff it runs on any netlist of the cell given with `--netlist`. The bench drives BL, BLB, PCHB and SE from ideal sources. There is no bitline capacitance, precharge or output latch in the deck.

### Drive

Each trial is one transient of 1500 ps that follows a read. The edges are 10 to 90% times of linear ramps, and SE has the project's usual 20 ps edge.

| Event | Time |
|---|---|
| PCHB rises, 20 ps edge | 100 ps |
| the lower bitline starts to fall | 200 ps |
| the lower bitline reaches VDD less the differential, in a linear ramp | 400 ps |
| SE rises, 20 ps edge | 500 ps |
| the latch is judged | 1500 ps |

The differential is BLB less BL. A positive differential lowers BL and keeps BLB at VDD, and a negative one lowers BLB and keeps BL at VDD, so that one bitline is always at VDD, as in a read. When SE starts to rise, each bitline must lie within 0.1 mV of its level, or the run fails.

At 1500 ps the latch has read BL low when SL lies within 10% of the supply from VSS and SLB within 10% from VDD, and BLB low the other way round. Anything else counts as unresolved and fails the run. In the schematic without mismatch at the typical corner, SL and SLB were 80% of the supply apart 144 ps after the start of the SE edge at a differential of 64 mV, and 434 ps after it at 0.01 mV, both well inside the 1000 ps the latch is given (runs of the bench's deck with a wrdata line in place of the device listing, on a working copy, not kept).

### Offset and its sign

The offset is the differential at which the decision flips. Above it the latch reads BL low, and below it BLB low. A positive offset therefore means that BL must fall further than BLB would. For example, with an offset of +5 mV a read in which BL has fallen by 3 mV reads BLB low, which is wrong, while any fall of BLB is read right.

### Bisection

The bracket runs from -64.25 to +63.75 mV. The bench first reads both ends, and the low end must read BLB low and the high end BL low. If either end reads the other side, the flip lies outside the bracket and the bench fails with a message that says on which side. Eight halvings then narrow the bracket to 0.5 mV. The bench prints the ends of the last bracket as offset_low_mv and offset_high_mv, and its middle as offset_mv, which lies within 0.25 mV of the flip. One sample thus takes ten ngspice runs, two ends and eight halvings.

The bracket is 128 mV wide and sits a quarter of the last step below zero. Every trial then lies an odd multiple of 0.25 mV from zero, and never at 0 mV itself. That matters because a latch without mismatch is exactly symmetric and stays metastable at 0 mV. On a working copy with the bracket -64 to +64 mV, the bench failed on the schematic without mismatch at its first halving, 0 mV, with SL at 0.467 V and SLB at 0.556 V at 1500 ps. Each end lies more than five sigma of a 12 mV sigma from zero.

### Mismatch

Signoff runs the command once for each sample. Its SIGNOFF_HEADER includes the section mos_tt_mismatch of the kit's cornerMOSlv.lib and `.option seed=N`, where N is the sample's number, 1 to 40. Outside signoff, `--corner` writes the header of hasp_strap/rowdeck.py, which holds the same MOS section and seed line, and `--seeds 1-40` runs one bisection for each seed, each in its own folder under `--out`.

Every trial of a sample is its own ngspice run with the same header and a netlist that differs only in the two bitline levels. ngspice draws the devices of such a run in the same order from the same seed, so every trial sees the same mismatch. The bench checks this in each run. It prints the kit's mismatch parameters of every device (delvto, factuo, w and l, from `show all`), and a run whose listing differs from that of the sample's first run fails the sample. The listing is also how one can look at the devices of a sample after the run.

### Running it

| Where | Command |
|---|---|
| signoff, on the schematic | `signoff sim signoff/sram16x16.toml offset --schematic --samples 40` |
| signoff, without mismatch | `signoff sim signoff/sram16x16.toml offset --schematic --samples 0` |
| outside signoff | `python3 benches/offset.py --corner typical --netlist NETLIST --out FOLDER --seeds 1-40` |

The sign-off row is sense_offset, a stretch row on the figure offset.offset_mv with 40 samples and the statistic 3sigma. For a signed figure without a limit, signoff gives the mean less 3 sigma as the row's worst value and the mean plus 3 sigma as its greatest. Our 3-sigma offset is the larger magnitude of the two, the magnitude of the mean plus 3 sigma. The outside run with `--seeds` prints it as offset_3sigma_mv, beside offset_mean_mv and offset_sigma_mv, the sample standard deviation that signoff takes too.

One sample takes 3.8 s under signoff and 3.1 s outside it on one core of this machine, from the two 40-sample runs on the schematic in the results below (153.8 s and 124.4 s). On the extracted netlist, with its 163 wire resistors and capacitors, a sample takes 3.8 s outside signoff (153.9 s for the 40 samples below).

## Pelgrom estimate

The kit draws each transistor's threshold shift delvto from a normal distribution with sigma delvto_mm / sqrt(W L), W and L in um (sg13g2_moslv_mod_mismatch.lib). sg13g2_moslv_mismatch.lib sets delvto_mm to 0.0039 V for sg13g2_lv_nmos and 0.0022 V for sg13g2_lv_pmos, so A_VT of one device is 3.9 mV um for the NMOS and 2.2 mV um for the PMOS. The threshold difference of a pair of two independent devices then has a sigma of A_VT sqrt(2 / (W L)). The kit's process specification defines the matching coefficient of a pair (its section A.am) but gives no value for the MOS devices, so the model files are the only source. hasp_strap/offset.py reads the two figures from the kit, and `python3 -m hasp_strap.offset` prints the estimate.

| Pair | W / L, um | A_VT, mV um | Sigma of the pair's threshold difference | Weight |
|---|---|---|---|---|
| NMOS XNL, XNR | 1.0 / 0.26 | 3.9 | 10.82 mV | 0.90 |
| PMOS XPL, XPR | 0.5 / 0.13 | 2.2 | 12.20 mV | 0.20 |

The estimate from the NMOS pair alone is 10.82 mV. The weight of a pair is the offset that one mV of threshold shift on one of its devices gives. We took it from the bench with `--shift DEVICE=MV`, which puts a source in series with the gate of one schematic device so that its threshold magnitude rises by MV. With weights of 0.90 and 0.20 the estimate of both pairs is sqrt((0.90 x 10.82)^2 + (0.20 x 12.20)^2) = 10.04 mV.

| Device shifted | Offset at +20 mV | Offset at -20 mV | Weight |
|---|---|---|---|
| XNL, NMOS pair | +17.97 mV | -17.97 mV | 0.898 |
| XPL, PMOS pair | -3.97 mV | +4.09 mV | -0.202 |
| XIBL, isolation gate | +0.59 mV | -0.59 mV | 0.030 |

These runs are `python3 benches/offset.py --corner typical --netlist cells/hs_sense_amp.spice --out build/runs/shift/DEVICE=MV --shift DEVICE=MV --bracket=-32,32 --steps 10`, without mismatch, on commit 273cf5a. Ten halvings of the 64 mV bracket resolve 0.0625 mV, and the weight is the difference of the two offsets over 40 mV.

The PMOS pair weighs about a fifth of the NMOS pair because it starts the decision switched off. When SE rises, SL and SLB sit at VDD, so each PMOS has its gate and source near VDD. It conducts only after the latch nodes have fallen by a PMOS threshold, and by then the NMOS pair has set most of the differential. The isolation gates are closed once SE is high, so their threshold mismatch hardly reaches the latch. Their weight of 0.03 gives a term of 0.4 mV, which moves the estimate by less than 0.01 mV in quadrature, so the estimate leaves them out. The kit also varies the current factor (factuo), the width and the length of each device, and the estimate leaves these out too.

## Results

All figures are at the typical corner, tt at 1.20 V and 25 C, unless a row names other corners. The schematic runs are on commit 273cf5a of the bench's working branch. The extracted runs use the same bench on the netlists that `signoff extract signoff/sram16x16.toml hs_sense_amp` wrote to build/extracted/hs_sense_amp.spice, at commit b044fd9 for the first drawing and at commit 4ca663a for the balanced one.

| Figure | Schematic | First drawing | Balanced drawing |
|---|---|---|---|
| mean offset over 40 samples | -1.25 mV | -12.03 mV | -2.04 mV |
| sigma | 9.71 mV | 9.51 mV | 9.58 mV |
| 3-sigma offset, magnitude of the mean plus 3 sigma | 30.39 mV | 40.57 mV | 30.77 mV |
| least and greatest sample | -24.0 mV (seed 23), +16.5 mV (seed 15) | -32.5 mV (seed 16), +2.5 mV (seed 40) | -23.0 mV (seed 16), +12.5 mV (seed 40) |
| offset without mismatch, typical, slow and fast | 0.0, 0.0 and 0.0 mV | -12.0, -11.0 and -13.5 mV | -2.0, -2.0 and -2.5 mV |
| 80 mV, the split's lower limit, over the 3-sigma offset | 2.63 | 1.97 | 2.60 |
| sigma over the Pelgrom estimate of the NMOS pair, 10.82 mV | 0.90 | 0.88 | 0.89 |
| sigma over the Pelgrom estimate of both pairs, 10.04 mV | 0.97 | 0.95 | 0.95 |
| 3-sigma offset over 3 times the estimate of both pairs, 30.11 mV | 1.01 | 1.35 | 1.02 |

The schematic's mismatch figures come from `signoff sim signoff/sram16x16.toml offset --schematic --samples 40`, whose row gives -30.394 mV as its worst value and 27.894 mV as its greatest. The run of `python3 benches/offset.py --corner typical --netlist cells/hs_sense_amp.spice --out build/runs/c_seeds --seeds 1-40` gave the same offset as signoff for every one of the 40 seeds. The schematic's offset without mismatch comes from `signoff sim signoff/sram16x16.toml offset --schematic --samples 0`, in which every corner ended in the bracket -0.25 to +0.25 mV.

The extracted mismatch figures come from `python3 benches/offset.py --corner typical --netlist build/extracted/hs_sense_amp.spice --out FOLDER --seeds 1-40`, and the offset without mismatch from the same command with `--corner typical`, `slow` and `fast` and no `--seeds`. The extracted netlist holds each finger as a device of its own, so the seed of a sample draws other devices there than in the schematic, and sample N of two columns cannot be compared one by one. Two fingers of 0.5 um with independent mismatch give the same sigma as one device of 1.0 um, so the distributions can be compared.

On the balanced drawing, the bitline split's lower limit is 2.6 times the 3-sigma offset, so a sense amplifier at 3 sigma still reads a split at the lower limit with 49 mV to spare. The simulated sigma lies 5% below the estimate of both pairs and 11% below that of the NMOS pair alone. Forty samples give a sigma to about 11% at one sigma, so both estimates agree with the simulation. The NMOS pair alone already gives a fair first guess, and the weighted PMOS pair brings the estimate within 5% of the simulation.

### Systematic offset of the first drawing

The first drawing kept the sigma of the schematic, but its mean moved to -12 mV, and the offset without mismatch showed the same shift at every corner. That layout favoured reading BL low, so BLB had to fall 12 mV further than BL to be read low. It took the 3-sigma offset from 30.4 to 40.6 mV, and the margin to the split's lower limit from 50 to 39 mV.

The shift came from the extracted capacitance. SLB carried 3.98 fF and SL 3.82 fF, so SLB was the heavier node and fell later, and SL won the race. SE coupled 0.164 fF to SLB and 0.135 fF to SL, which kicked SLB up further when SE rose. In runs of the bench without mismatch on copies of that extracted netlist, not kept, the offset was -0.5 mV with every capacitor removed, -7.5 mV with only the capacitors between SE and the latch nodes removed, and -11.5 mV with every resistor set to 1 milliohm. The balanced drawing above evens out the capacitance to VSS and PCHB, and its offset without mismatch is -2.0 mV at the typical and slow corners and -2.5 mV at the fast one.
