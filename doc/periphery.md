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

All figures are at the typical corner, tt at 1.20 V and 25 C, unless a row names other corners. The schematic runs are on commit 273cf5a. The extracted runs are on commit 3ce593e, with the same bench, on the netlist that `signoff extract` wrote to build/extracted/hs_sense_amp.spice in the main checkout with main at commit b044fd9. The commands below call it EXTRACTED.

| Figure | Schematic | Extracted |
|---|---|---|
| mean offset over 40 samples | -1.25 mV | -12.03 mV |
| sigma | 9.71 mV | 9.51 mV |
| 3-sigma offset, magnitude of the mean plus 3 sigma | 30.39 mV | 40.57 mV |
| least and greatest sample | -24.0 mV (seed 23), +16.5 mV (seed 15) | -32.5 mV (seed 16), +2.5 mV (seed 40) |
| offset without mismatch, typical, slow and fast | 0.0, 0.0 and 0.0 mV | -12.0, -11.0 and -13.5 mV |
| 80 mV, the split's lower limit, over the 3-sigma offset | 2.63 | 1.97 |
| sigma over the Pelgrom estimate of the NMOS pair, 10.82 mV | 0.90 | 0.88 |
| sigma over the Pelgrom estimate of both pairs, 10.04 mV | 0.97 | 0.95 |
| 3-sigma offset over 3 times the estimate of both pairs, 30.11 mV | 1.01 | 1.35 |

The schematic's mismatch figures come from `signoff sim signoff/sram16x16.toml offset --schematic --samples 40`, whose row gives -30.394 mV as its worst value and 27.894 mV as its greatest. The run of `python3 benches/offset.py --corner typical --netlist cells/hs_sense_amp.spice --out build/runs/c_seeds --seeds 1-40` gave the same offset as signoff for every one of the 40 seeds. The schematic's offset without mismatch comes from `signoff sim signoff/sram16x16.toml offset --schematic --samples 0`, in which every corner ended in the bracket -0.25 to +0.25 mV.

The extracted mismatch figures come from `python3 benches/offset.py --corner typical --netlist EXTRACTED --out build/runs/extracted_seeds --seeds 1-40`, and the offset without mismatch from the same command with `--corner typical`, `slow` and `fast` and no `--seeds`. The extracted netlist holds each finger as a device of its own, so the seed of a sample draws other devices there than in the schematic, and sample N of the two columns cannot be compared one by one. Two fingers of 0.5 um with independent mismatch give the same sigma as one device of 1.0 um, so the two distributions can be compared.

On the schematic, the bitline split's lower limit is 2.6 times the 3-sigma offset, so a sense amplifier at 3 sigma still reads a split at the lower limit with 50 mV to spare. The simulated sigma lies 3% below the estimate of both pairs and 10% below that of the NMOS pair alone. Forty samples give a sigma to about 11% at one sigma, so both estimates agree with the simulation. The NMOS pair alone already gives a fair first guess, and the weighted PMOS pair brings the estimate within 3% of the simulation.

### Systematic offset of the drawn cell

The drawn cell keeps the sigma of the schematic, but its mean moves to -12 mV, and the offset without mismatch shows the same shift at every corner. The layout therefore favours reading BL low, and BLB must fall 12 mV further than BL would to be read low. That takes the 3-sigma offset from 30.4 to 40.6 mV, and the margin to the split's lower limit from 50 to 39 mV.

The shift comes from the extracted capacitance. Summed over the extracted netlist's capacitors, SLB carries 3.98 fF and SL 3.82 fF, so SLB is the heavier node and falls later, and SL wins the race. SE couples 0.164 fF to SLB and 0.135 fF to SL, which kicks SLB up further when SE rises. In runs of the bench without mismatch on copies of the extracted netlist, not kept, the offset was -0.5 mV with every capacitor removed, -7.5 mV with only the capacitors between SE and the latch nodes removed, and -11.5 mV with every resistor set to 1 milliohm. A layout that balances the capacitance of SL and SLB, the coupling from SE included, would bring the mean back towards zero.
