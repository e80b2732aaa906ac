* hs_dummy: edge dummy, hand-written schematic
* The word line is tied to VSS, Q to VSS and QB to VDD.
.subckt hs_dummy BL BLB VDD VSS
XPDA VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUA VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGA BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPDB VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUB VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGB BLB VSS VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hs_dummy
