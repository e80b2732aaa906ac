* hs_row_driver: row decoder gate and word-line driver, hand-written schematic
.subckt hs_row_driver PA PB WLI WL VDD VSS
XNA WLB PA NA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNB NA PB NB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNC NB WLI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPA WLB PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPB WLB PB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPC WLB WLI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* word-line inverter
XWN WL WLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XWP WL WLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
.ends hs_row_driver
