* hs_write_driver: write driver of one bitline pair, hand-written schematic
* D high pulls BLB low and writes a 1. WLEN is in both stacks, so the driver lets go of the
* bitline when the word line closes.
.subckt hs_write_driver BL BLB WLEN WE D VDD VSS
XDBN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDBP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* BL stack
XBLW BL WLEN BLM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XBLE BLM WE BLD VSS sg13_lv_nmos w=4u l=0.13u ng=2
XBLD BLD DB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* BLB stack
XBBW BLB WLEN BBM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XBBE BBM WE BBD VSS sg13_lv_nmos w=4u l=0.13u ng=2
XBBD BBD D VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends hs_write_driver
