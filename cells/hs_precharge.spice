* hs_precharge: precharge and equaliser of one bitline pair, hand-written schematic
.subckt hs_precharge BL BLB PCHB VDD
XPBL BL PCHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPBLB BLB PCHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XEQ BL PCHB BLB VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends hs_precharge
