* hs_span8x2: written by python3 -m hasp_strap.netlist from the floorplan in
* hasp_strap/cells/span.py and the cell schematics; do not edit by hand
.subckt hs_span8x2 WL0 WL1 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL_DUMMY_LEFT BLB_DUMMY_LEFT BL_DUMMY_RIGHT BLB_DUMMY_RIGHT VDD VSS
Xdummy_r0_left BL_DUMMY_LEFT BLB_DUMMY_LEFT VDD VSS hs_dummy
Xstrap_r0_p1 VDD VSS hs_strap
Xbit_r0_c0 BL0 BLB0 WL0 VDD VSS hs_bitcell
Xbit_r0_c1 BL1 BLB1 WL0 VDD VSS hs_bitcell
Xbit_r0_c2 BL2 BLB2 WL0 VDD VSS hs_bitcell
Xbit_r0_c3 BL3 BLB3 WL0 VDD VSS hs_bitcell
Xbit_r0_c4 BL4 BLB4 WL0 VDD VSS hs_bitcell
Xbit_r0_c5 BL5 BLB5 WL0 VDD VSS hs_bitcell
Xbit_r0_c6 BL6 BLB6 WL0 VDD VSS hs_bitcell
Xbit_r0_c7 BL7 BLB7 WL0 VDD VSS hs_bitcell
Xstrap_r0_p10 VDD VSS hs_strap
Xdummy_r0_right BL_DUMMY_RIGHT BLB_DUMMY_RIGHT VDD VSS hs_dummy
Xdummy_r1_left BL_DUMMY_LEFT BLB_DUMMY_LEFT VDD VSS hs_dummy
Xstrap_r1_p1 VDD VSS hs_strap
Xbit_r1_c0 BL0 BLB0 WL1 VDD VSS hs_bitcell
Xbit_r1_c1 BL1 BLB1 WL1 VDD VSS hs_bitcell
Xbit_r1_c2 BL2 BLB2 WL1 VDD VSS hs_bitcell
Xbit_r1_c3 BL3 BLB3 WL1 VDD VSS hs_bitcell
Xbit_r1_c4 BL4 BLB4 WL1 VDD VSS hs_bitcell
Xbit_r1_c5 BL5 BLB5 WL1 VDD VSS hs_bitcell
Xbit_r1_c6 BL6 BLB6 WL1 VDD VSS hs_bitcell
Xbit_r1_c7 BL7 BLB7 WL1 VDD VSS hs_bitcell
Xstrap_r1_p10 VDD VSS hs_strap
Xdummy_r1_right BL_DUMMY_RIGHT BLB_DUMMY_RIGHT VDD VSS hs_dummy
.ends hs_span8x2
