* hs_replica: replica cell, hand-written schematic
* QB is tied to VDD, so Q is held low by the cell's own pull-down and the read current runs
* through the access and pull-down devices in series, as in a bitcell. The bitline-side diffusion
* areas are those of the extracted bitcell, because the cell hangs on an extracted bitline.
.subckt hs_replica RBL RBLB RWL VDD VSS
XPDA Q VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUA Q VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGA RBL RWL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p pd=1.34u as=56.25f ps=0.71u
XPDB VDD Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUB VDD Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGB RBLB RWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p pd=1.34u as=56.25f ps=0.71u
.ends hs_replica
