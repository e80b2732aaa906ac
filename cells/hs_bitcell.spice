* hs_bitcell: 6T cell, hand-written schematic
.subckt hs_bitcell BL BLB WL VDD VSS
XPDA Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUA Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGA BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPDB QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGB BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hs_bitcell
