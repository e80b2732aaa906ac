* hs_sram16x16: written by python3 -m hasp_strap.netlist from the floorplan in
* hasp_strap/tile.py and the cell schematics; do not edit by hand
.subckt hs_sram16x16 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS
Xdummy_bottom_left VDD VDD VDD VSS hs_dummy
Xstrap_bottom_p1 VDD VSS hs_strap
Xdummy_bottom_c0 BL0 BLB0 VDD VSS hs_dummy
Xdummy_bottom_c1 BL1 BLB1 VDD VSS hs_dummy
Xdummy_bottom_c2 BL2 BLB2 VDD VSS hs_dummy
Xdummy_bottom_c3 BL3 BLB3 VDD VSS hs_dummy
Xdummy_bottom_c4 BL4 BLB4 VDD VSS hs_dummy
Xdummy_bottom_c5 BL5 BLB5 VDD VSS hs_dummy
Xdummy_bottom_c6 BL6 BLB6 VDD VSS hs_dummy
Xdummy_bottom_c7 BL7 BLB7 VDD VSS hs_dummy
Xstrap_bottom_p10 VDD VSS hs_strap
Xdummy_bottom_c8 BL8 BLB8 VDD VSS hs_dummy
Xdummy_bottom_c9 BL9 BLB9 VDD VSS hs_dummy
Xdummy_bottom_c10 BL10 BLB10 VDD VSS hs_dummy
Xdummy_bottom_c11 BL11 BLB11 VDD VSS hs_dummy
Xdummy_bottom_c12 BL12 BLB12 VDD VSS hs_dummy
Xdummy_bottom_c13 BL13 BLB13 VDD VSS hs_dummy
Xdummy_bottom_c14 BL14 BLB14 VDD VSS hs_dummy
Xdummy_bottom_c15 BL15 BLB15 VDD VSS hs_dummy
Xstrap_bottom_p19 VDD VSS hs_strap
Xdummy_bottom_right VDD VDD VDD VSS hs_dummy
Xdummy_r0_left VDD VDD VDD VSS hs_dummy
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
Xbit_r0_c8 BL8 BLB8 WL0 VDD VSS hs_bitcell
Xbit_r0_c9 BL9 BLB9 WL0 VDD VSS hs_bitcell
Xbit_r0_c10 BL10 BLB10 WL0 VDD VSS hs_bitcell
Xbit_r0_c11 BL11 BLB11 WL0 VDD VSS hs_bitcell
Xbit_r0_c12 BL12 BLB12 WL0 VDD VSS hs_bitcell
Xbit_r0_c13 BL13 BLB13 WL0 VDD VSS hs_bitcell
Xbit_r0_c14 BL14 BLB14 WL0 VDD VSS hs_bitcell
Xbit_r0_c15 BL15 BLB15 WL0 VDD VSS hs_bitcell
Xstrap_r0_p19 VDD VSS hs_strap
Xdummy_r0_right VDD VDD VDD VSS hs_dummy
Xdummy_r1_left VDD VDD VDD VSS hs_dummy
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
Xbit_r1_c8 BL8 BLB8 WL1 VDD VSS hs_bitcell
Xbit_r1_c9 BL9 BLB9 WL1 VDD VSS hs_bitcell
Xbit_r1_c10 BL10 BLB10 WL1 VDD VSS hs_bitcell
Xbit_r1_c11 BL11 BLB11 WL1 VDD VSS hs_bitcell
Xbit_r1_c12 BL12 BLB12 WL1 VDD VSS hs_bitcell
Xbit_r1_c13 BL13 BLB13 WL1 VDD VSS hs_bitcell
Xbit_r1_c14 BL14 BLB14 WL1 VDD VSS hs_bitcell
Xbit_r1_c15 BL15 BLB15 WL1 VDD VSS hs_bitcell
Xstrap_r1_p19 VDD VSS hs_strap
Xdummy_r1_right VDD VDD VDD VSS hs_dummy
Xdummy_r2_left VDD VDD VDD VSS hs_dummy
Xstrap_r2_p1 VDD VSS hs_strap
Xbit_r2_c0 BL0 BLB0 WL2 VDD VSS hs_bitcell
Xbit_r2_c1 BL1 BLB1 WL2 VDD VSS hs_bitcell
Xbit_r2_c2 BL2 BLB2 WL2 VDD VSS hs_bitcell
Xbit_r2_c3 BL3 BLB3 WL2 VDD VSS hs_bitcell
Xbit_r2_c4 BL4 BLB4 WL2 VDD VSS hs_bitcell
Xbit_r2_c5 BL5 BLB5 WL2 VDD VSS hs_bitcell
Xbit_r2_c6 BL6 BLB6 WL2 VDD VSS hs_bitcell
Xbit_r2_c7 BL7 BLB7 WL2 VDD VSS hs_bitcell
Xstrap_r2_p10 VDD VSS hs_strap
Xbit_r2_c8 BL8 BLB8 WL2 VDD VSS hs_bitcell
Xbit_r2_c9 BL9 BLB9 WL2 VDD VSS hs_bitcell
Xbit_r2_c10 BL10 BLB10 WL2 VDD VSS hs_bitcell
Xbit_r2_c11 BL11 BLB11 WL2 VDD VSS hs_bitcell
Xbit_r2_c12 BL12 BLB12 WL2 VDD VSS hs_bitcell
Xbit_r2_c13 BL13 BLB13 WL2 VDD VSS hs_bitcell
Xbit_r2_c14 BL14 BLB14 WL2 VDD VSS hs_bitcell
Xbit_r2_c15 BL15 BLB15 WL2 VDD VSS hs_bitcell
Xstrap_r2_p19 VDD VSS hs_strap
Xdummy_r2_right VDD VDD VDD VSS hs_dummy
Xdummy_r3_left VDD VDD VDD VSS hs_dummy
Xstrap_r3_p1 VDD VSS hs_strap
Xbit_r3_c0 BL0 BLB0 WL3 VDD VSS hs_bitcell
Xbit_r3_c1 BL1 BLB1 WL3 VDD VSS hs_bitcell
Xbit_r3_c2 BL2 BLB2 WL3 VDD VSS hs_bitcell
Xbit_r3_c3 BL3 BLB3 WL3 VDD VSS hs_bitcell
Xbit_r3_c4 BL4 BLB4 WL3 VDD VSS hs_bitcell
Xbit_r3_c5 BL5 BLB5 WL3 VDD VSS hs_bitcell
Xbit_r3_c6 BL6 BLB6 WL3 VDD VSS hs_bitcell
Xbit_r3_c7 BL7 BLB7 WL3 VDD VSS hs_bitcell
Xstrap_r3_p10 VDD VSS hs_strap
Xbit_r3_c8 BL8 BLB8 WL3 VDD VSS hs_bitcell
Xbit_r3_c9 BL9 BLB9 WL3 VDD VSS hs_bitcell
Xbit_r3_c10 BL10 BLB10 WL3 VDD VSS hs_bitcell
Xbit_r3_c11 BL11 BLB11 WL3 VDD VSS hs_bitcell
Xbit_r3_c12 BL12 BLB12 WL3 VDD VSS hs_bitcell
Xbit_r3_c13 BL13 BLB13 WL3 VDD VSS hs_bitcell
Xbit_r3_c14 BL14 BLB14 WL3 VDD VSS hs_bitcell
Xbit_r3_c15 BL15 BLB15 WL3 VDD VSS hs_bitcell
Xstrap_r3_p19 VDD VSS hs_strap
Xdummy_r3_right VDD VDD VDD VSS hs_dummy
Xdummy_r4_left VDD VDD VDD VSS hs_dummy
Xstrap_r4_p1 VDD VSS hs_strap
Xbit_r4_c0 BL0 BLB0 WL4 VDD VSS hs_bitcell
Xbit_r4_c1 BL1 BLB1 WL4 VDD VSS hs_bitcell
Xbit_r4_c2 BL2 BLB2 WL4 VDD VSS hs_bitcell
Xbit_r4_c3 BL3 BLB3 WL4 VDD VSS hs_bitcell
Xbit_r4_c4 BL4 BLB4 WL4 VDD VSS hs_bitcell
Xbit_r4_c5 BL5 BLB5 WL4 VDD VSS hs_bitcell
Xbit_r4_c6 BL6 BLB6 WL4 VDD VSS hs_bitcell
Xbit_r4_c7 BL7 BLB7 WL4 VDD VSS hs_bitcell
Xstrap_r4_p10 VDD VSS hs_strap
Xbit_r4_c8 BL8 BLB8 WL4 VDD VSS hs_bitcell
Xbit_r4_c9 BL9 BLB9 WL4 VDD VSS hs_bitcell
Xbit_r4_c10 BL10 BLB10 WL4 VDD VSS hs_bitcell
Xbit_r4_c11 BL11 BLB11 WL4 VDD VSS hs_bitcell
Xbit_r4_c12 BL12 BLB12 WL4 VDD VSS hs_bitcell
Xbit_r4_c13 BL13 BLB13 WL4 VDD VSS hs_bitcell
Xbit_r4_c14 BL14 BLB14 WL4 VDD VSS hs_bitcell
Xbit_r4_c15 BL15 BLB15 WL4 VDD VSS hs_bitcell
Xstrap_r4_p19 VDD VSS hs_strap
Xdummy_r4_right VDD VDD VDD VSS hs_dummy
Xdummy_r5_left VDD VDD VDD VSS hs_dummy
Xstrap_r5_p1 VDD VSS hs_strap
Xbit_r5_c0 BL0 BLB0 WL5 VDD VSS hs_bitcell
Xbit_r5_c1 BL1 BLB1 WL5 VDD VSS hs_bitcell
Xbit_r5_c2 BL2 BLB2 WL5 VDD VSS hs_bitcell
Xbit_r5_c3 BL3 BLB3 WL5 VDD VSS hs_bitcell
Xbit_r5_c4 BL4 BLB4 WL5 VDD VSS hs_bitcell
Xbit_r5_c5 BL5 BLB5 WL5 VDD VSS hs_bitcell
Xbit_r5_c6 BL6 BLB6 WL5 VDD VSS hs_bitcell
Xbit_r5_c7 BL7 BLB7 WL5 VDD VSS hs_bitcell
Xstrap_r5_p10 VDD VSS hs_strap
Xbit_r5_c8 BL8 BLB8 WL5 VDD VSS hs_bitcell
Xbit_r5_c9 BL9 BLB9 WL5 VDD VSS hs_bitcell
Xbit_r5_c10 BL10 BLB10 WL5 VDD VSS hs_bitcell
Xbit_r5_c11 BL11 BLB11 WL5 VDD VSS hs_bitcell
Xbit_r5_c12 BL12 BLB12 WL5 VDD VSS hs_bitcell
Xbit_r5_c13 BL13 BLB13 WL5 VDD VSS hs_bitcell
Xbit_r5_c14 BL14 BLB14 WL5 VDD VSS hs_bitcell
Xbit_r5_c15 BL15 BLB15 WL5 VDD VSS hs_bitcell
Xstrap_r5_p19 VDD VSS hs_strap
Xdummy_r5_right VDD VDD VDD VSS hs_dummy
Xdummy_r6_left VDD VDD VDD VSS hs_dummy
Xstrap_r6_p1 VDD VSS hs_strap
Xbit_r6_c0 BL0 BLB0 WL6 VDD VSS hs_bitcell
Xbit_r6_c1 BL1 BLB1 WL6 VDD VSS hs_bitcell
Xbit_r6_c2 BL2 BLB2 WL6 VDD VSS hs_bitcell
Xbit_r6_c3 BL3 BLB3 WL6 VDD VSS hs_bitcell
Xbit_r6_c4 BL4 BLB4 WL6 VDD VSS hs_bitcell
Xbit_r6_c5 BL5 BLB5 WL6 VDD VSS hs_bitcell
Xbit_r6_c6 BL6 BLB6 WL6 VDD VSS hs_bitcell
Xbit_r6_c7 BL7 BLB7 WL6 VDD VSS hs_bitcell
Xstrap_r6_p10 VDD VSS hs_strap
Xbit_r6_c8 BL8 BLB8 WL6 VDD VSS hs_bitcell
Xbit_r6_c9 BL9 BLB9 WL6 VDD VSS hs_bitcell
Xbit_r6_c10 BL10 BLB10 WL6 VDD VSS hs_bitcell
Xbit_r6_c11 BL11 BLB11 WL6 VDD VSS hs_bitcell
Xbit_r6_c12 BL12 BLB12 WL6 VDD VSS hs_bitcell
Xbit_r6_c13 BL13 BLB13 WL6 VDD VSS hs_bitcell
Xbit_r6_c14 BL14 BLB14 WL6 VDD VSS hs_bitcell
Xbit_r6_c15 BL15 BLB15 WL6 VDD VSS hs_bitcell
Xstrap_r6_p19 VDD VSS hs_strap
Xdummy_r6_right VDD VDD VDD VSS hs_dummy
Xdummy_r7_left VDD VDD VDD VSS hs_dummy
Xstrap_r7_p1 VDD VSS hs_strap
Xbit_r7_c0 BL0 BLB0 WL7 VDD VSS hs_bitcell
Xbit_r7_c1 BL1 BLB1 WL7 VDD VSS hs_bitcell
Xbit_r7_c2 BL2 BLB2 WL7 VDD VSS hs_bitcell
Xbit_r7_c3 BL3 BLB3 WL7 VDD VSS hs_bitcell
Xbit_r7_c4 BL4 BLB4 WL7 VDD VSS hs_bitcell
Xbit_r7_c5 BL5 BLB5 WL7 VDD VSS hs_bitcell
Xbit_r7_c6 BL6 BLB6 WL7 VDD VSS hs_bitcell
Xbit_r7_c7 BL7 BLB7 WL7 VDD VSS hs_bitcell
Xstrap_r7_p10 VDD VSS hs_strap
Xbit_r7_c8 BL8 BLB8 WL7 VDD VSS hs_bitcell
Xbit_r7_c9 BL9 BLB9 WL7 VDD VSS hs_bitcell
Xbit_r7_c10 BL10 BLB10 WL7 VDD VSS hs_bitcell
Xbit_r7_c11 BL11 BLB11 WL7 VDD VSS hs_bitcell
Xbit_r7_c12 BL12 BLB12 WL7 VDD VSS hs_bitcell
Xbit_r7_c13 BL13 BLB13 WL7 VDD VSS hs_bitcell
Xbit_r7_c14 BL14 BLB14 WL7 VDD VSS hs_bitcell
Xbit_r7_c15 BL15 BLB15 WL7 VDD VSS hs_bitcell
Xstrap_r7_p19 VDD VSS hs_strap
Xdummy_r7_right VDD VDD VDD VSS hs_dummy
Xdummy_r8_left VDD VDD VDD VSS hs_dummy
Xstrap_r8_p1 VDD VSS hs_strap
Xbit_r8_c0 BL0 BLB0 WL8 VDD VSS hs_bitcell
Xbit_r8_c1 BL1 BLB1 WL8 VDD VSS hs_bitcell
Xbit_r8_c2 BL2 BLB2 WL8 VDD VSS hs_bitcell
Xbit_r8_c3 BL3 BLB3 WL8 VDD VSS hs_bitcell
Xbit_r8_c4 BL4 BLB4 WL8 VDD VSS hs_bitcell
Xbit_r8_c5 BL5 BLB5 WL8 VDD VSS hs_bitcell
Xbit_r8_c6 BL6 BLB6 WL8 VDD VSS hs_bitcell
Xbit_r8_c7 BL7 BLB7 WL8 VDD VSS hs_bitcell
Xstrap_r8_p10 VDD VSS hs_strap
Xbit_r8_c8 BL8 BLB8 WL8 VDD VSS hs_bitcell
Xbit_r8_c9 BL9 BLB9 WL8 VDD VSS hs_bitcell
Xbit_r8_c10 BL10 BLB10 WL8 VDD VSS hs_bitcell
Xbit_r8_c11 BL11 BLB11 WL8 VDD VSS hs_bitcell
Xbit_r8_c12 BL12 BLB12 WL8 VDD VSS hs_bitcell
Xbit_r8_c13 BL13 BLB13 WL8 VDD VSS hs_bitcell
Xbit_r8_c14 BL14 BLB14 WL8 VDD VSS hs_bitcell
Xbit_r8_c15 BL15 BLB15 WL8 VDD VSS hs_bitcell
Xstrap_r8_p19 VDD VSS hs_strap
Xdummy_r8_right VDD VDD VDD VSS hs_dummy
Xdummy_r9_left VDD VDD VDD VSS hs_dummy
Xstrap_r9_p1 VDD VSS hs_strap
Xbit_r9_c0 BL0 BLB0 WL9 VDD VSS hs_bitcell
Xbit_r9_c1 BL1 BLB1 WL9 VDD VSS hs_bitcell
Xbit_r9_c2 BL2 BLB2 WL9 VDD VSS hs_bitcell
Xbit_r9_c3 BL3 BLB3 WL9 VDD VSS hs_bitcell
Xbit_r9_c4 BL4 BLB4 WL9 VDD VSS hs_bitcell
Xbit_r9_c5 BL5 BLB5 WL9 VDD VSS hs_bitcell
Xbit_r9_c6 BL6 BLB6 WL9 VDD VSS hs_bitcell
Xbit_r9_c7 BL7 BLB7 WL9 VDD VSS hs_bitcell
Xstrap_r9_p10 VDD VSS hs_strap
Xbit_r9_c8 BL8 BLB8 WL9 VDD VSS hs_bitcell
Xbit_r9_c9 BL9 BLB9 WL9 VDD VSS hs_bitcell
Xbit_r9_c10 BL10 BLB10 WL9 VDD VSS hs_bitcell
Xbit_r9_c11 BL11 BLB11 WL9 VDD VSS hs_bitcell
Xbit_r9_c12 BL12 BLB12 WL9 VDD VSS hs_bitcell
Xbit_r9_c13 BL13 BLB13 WL9 VDD VSS hs_bitcell
Xbit_r9_c14 BL14 BLB14 WL9 VDD VSS hs_bitcell
Xbit_r9_c15 BL15 BLB15 WL9 VDD VSS hs_bitcell
Xstrap_r9_p19 VDD VSS hs_strap
Xdummy_r9_right VDD VDD VDD VSS hs_dummy
Xdummy_r10_left VDD VDD VDD VSS hs_dummy
Xstrap_r10_p1 VDD VSS hs_strap
Xbit_r10_c0 BL0 BLB0 WL10 VDD VSS hs_bitcell
Xbit_r10_c1 BL1 BLB1 WL10 VDD VSS hs_bitcell
Xbit_r10_c2 BL2 BLB2 WL10 VDD VSS hs_bitcell
Xbit_r10_c3 BL3 BLB3 WL10 VDD VSS hs_bitcell
Xbit_r10_c4 BL4 BLB4 WL10 VDD VSS hs_bitcell
Xbit_r10_c5 BL5 BLB5 WL10 VDD VSS hs_bitcell
Xbit_r10_c6 BL6 BLB6 WL10 VDD VSS hs_bitcell
Xbit_r10_c7 BL7 BLB7 WL10 VDD VSS hs_bitcell
Xstrap_r10_p10 VDD VSS hs_strap
Xbit_r10_c8 BL8 BLB8 WL10 VDD VSS hs_bitcell
Xbit_r10_c9 BL9 BLB9 WL10 VDD VSS hs_bitcell
Xbit_r10_c10 BL10 BLB10 WL10 VDD VSS hs_bitcell
Xbit_r10_c11 BL11 BLB11 WL10 VDD VSS hs_bitcell
Xbit_r10_c12 BL12 BLB12 WL10 VDD VSS hs_bitcell
Xbit_r10_c13 BL13 BLB13 WL10 VDD VSS hs_bitcell
Xbit_r10_c14 BL14 BLB14 WL10 VDD VSS hs_bitcell
Xbit_r10_c15 BL15 BLB15 WL10 VDD VSS hs_bitcell
Xstrap_r10_p19 VDD VSS hs_strap
Xdummy_r10_right VDD VDD VDD VSS hs_dummy
Xdummy_r11_left VDD VDD VDD VSS hs_dummy
Xstrap_r11_p1 VDD VSS hs_strap
Xbit_r11_c0 BL0 BLB0 WL11 VDD VSS hs_bitcell
Xbit_r11_c1 BL1 BLB1 WL11 VDD VSS hs_bitcell
Xbit_r11_c2 BL2 BLB2 WL11 VDD VSS hs_bitcell
Xbit_r11_c3 BL3 BLB3 WL11 VDD VSS hs_bitcell
Xbit_r11_c4 BL4 BLB4 WL11 VDD VSS hs_bitcell
Xbit_r11_c5 BL5 BLB5 WL11 VDD VSS hs_bitcell
Xbit_r11_c6 BL6 BLB6 WL11 VDD VSS hs_bitcell
Xbit_r11_c7 BL7 BLB7 WL11 VDD VSS hs_bitcell
Xstrap_r11_p10 VDD VSS hs_strap
Xbit_r11_c8 BL8 BLB8 WL11 VDD VSS hs_bitcell
Xbit_r11_c9 BL9 BLB9 WL11 VDD VSS hs_bitcell
Xbit_r11_c10 BL10 BLB10 WL11 VDD VSS hs_bitcell
Xbit_r11_c11 BL11 BLB11 WL11 VDD VSS hs_bitcell
Xbit_r11_c12 BL12 BLB12 WL11 VDD VSS hs_bitcell
Xbit_r11_c13 BL13 BLB13 WL11 VDD VSS hs_bitcell
Xbit_r11_c14 BL14 BLB14 WL11 VDD VSS hs_bitcell
Xbit_r11_c15 BL15 BLB15 WL11 VDD VSS hs_bitcell
Xstrap_r11_p19 VDD VSS hs_strap
Xdummy_r11_right VDD VDD VDD VSS hs_dummy
Xdummy_r12_left VDD VDD VDD VSS hs_dummy
Xstrap_r12_p1 VDD VSS hs_strap
Xbit_r12_c0 BL0 BLB0 WL12 VDD VSS hs_bitcell
Xbit_r12_c1 BL1 BLB1 WL12 VDD VSS hs_bitcell
Xbit_r12_c2 BL2 BLB2 WL12 VDD VSS hs_bitcell
Xbit_r12_c3 BL3 BLB3 WL12 VDD VSS hs_bitcell
Xbit_r12_c4 BL4 BLB4 WL12 VDD VSS hs_bitcell
Xbit_r12_c5 BL5 BLB5 WL12 VDD VSS hs_bitcell
Xbit_r12_c6 BL6 BLB6 WL12 VDD VSS hs_bitcell
Xbit_r12_c7 BL7 BLB7 WL12 VDD VSS hs_bitcell
Xstrap_r12_p10 VDD VSS hs_strap
Xbit_r12_c8 BL8 BLB8 WL12 VDD VSS hs_bitcell
Xbit_r12_c9 BL9 BLB9 WL12 VDD VSS hs_bitcell
Xbit_r12_c10 BL10 BLB10 WL12 VDD VSS hs_bitcell
Xbit_r12_c11 BL11 BLB11 WL12 VDD VSS hs_bitcell
Xbit_r12_c12 BL12 BLB12 WL12 VDD VSS hs_bitcell
Xbit_r12_c13 BL13 BLB13 WL12 VDD VSS hs_bitcell
Xbit_r12_c14 BL14 BLB14 WL12 VDD VSS hs_bitcell
Xbit_r12_c15 BL15 BLB15 WL12 VDD VSS hs_bitcell
Xstrap_r12_p19 VDD VSS hs_strap
Xdummy_r12_right VDD VDD VDD VSS hs_dummy
Xdummy_r13_left VDD VDD VDD VSS hs_dummy
Xstrap_r13_p1 VDD VSS hs_strap
Xbit_r13_c0 BL0 BLB0 WL13 VDD VSS hs_bitcell
Xbit_r13_c1 BL1 BLB1 WL13 VDD VSS hs_bitcell
Xbit_r13_c2 BL2 BLB2 WL13 VDD VSS hs_bitcell
Xbit_r13_c3 BL3 BLB3 WL13 VDD VSS hs_bitcell
Xbit_r13_c4 BL4 BLB4 WL13 VDD VSS hs_bitcell
Xbit_r13_c5 BL5 BLB5 WL13 VDD VSS hs_bitcell
Xbit_r13_c6 BL6 BLB6 WL13 VDD VSS hs_bitcell
Xbit_r13_c7 BL7 BLB7 WL13 VDD VSS hs_bitcell
Xstrap_r13_p10 VDD VSS hs_strap
Xbit_r13_c8 BL8 BLB8 WL13 VDD VSS hs_bitcell
Xbit_r13_c9 BL9 BLB9 WL13 VDD VSS hs_bitcell
Xbit_r13_c10 BL10 BLB10 WL13 VDD VSS hs_bitcell
Xbit_r13_c11 BL11 BLB11 WL13 VDD VSS hs_bitcell
Xbit_r13_c12 BL12 BLB12 WL13 VDD VSS hs_bitcell
Xbit_r13_c13 BL13 BLB13 WL13 VDD VSS hs_bitcell
Xbit_r13_c14 BL14 BLB14 WL13 VDD VSS hs_bitcell
Xbit_r13_c15 BL15 BLB15 WL13 VDD VSS hs_bitcell
Xstrap_r13_p19 VDD VSS hs_strap
Xdummy_r13_right VDD VDD VDD VSS hs_dummy
Xdummy_r14_left VDD VDD VDD VSS hs_dummy
Xstrap_r14_p1 VDD VSS hs_strap
Xbit_r14_c0 BL0 BLB0 WL14 VDD VSS hs_bitcell
Xbit_r14_c1 BL1 BLB1 WL14 VDD VSS hs_bitcell
Xbit_r14_c2 BL2 BLB2 WL14 VDD VSS hs_bitcell
Xbit_r14_c3 BL3 BLB3 WL14 VDD VSS hs_bitcell
Xbit_r14_c4 BL4 BLB4 WL14 VDD VSS hs_bitcell
Xbit_r14_c5 BL5 BLB5 WL14 VDD VSS hs_bitcell
Xbit_r14_c6 BL6 BLB6 WL14 VDD VSS hs_bitcell
Xbit_r14_c7 BL7 BLB7 WL14 VDD VSS hs_bitcell
Xstrap_r14_p10 VDD VSS hs_strap
Xbit_r14_c8 BL8 BLB8 WL14 VDD VSS hs_bitcell
Xbit_r14_c9 BL9 BLB9 WL14 VDD VSS hs_bitcell
Xbit_r14_c10 BL10 BLB10 WL14 VDD VSS hs_bitcell
Xbit_r14_c11 BL11 BLB11 WL14 VDD VSS hs_bitcell
Xbit_r14_c12 BL12 BLB12 WL14 VDD VSS hs_bitcell
Xbit_r14_c13 BL13 BLB13 WL14 VDD VSS hs_bitcell
Xbit_r14_c14 BL14 BLB14 WL14 VDD VSS hs_bitcell
Xbit_r14_c15 BL15 BLB15 WL14 VDD VSS hs_bitcell
Xstrap_r14_p19 VDD VSS hs_strap
Xdummy_r14_right VDD VDD VDD VSS hs_dummy
Xdummy_r15_left VDD VDD VDD VSS hs_dummy
Xstrap_r15_p1 VDD VSS hs_strap
Xbit_r15_c0 BL0 BLB0 WL15 VDD VSS hs_bitcell
Xbit_r15_c1 BL1 BLB1 WL15 VDD VSS hs_bitcell
Xbit_r15_c2 BL2 BLB2 WL15 VDD VSS hs_bitcell
Xbit_r15_c3 BL3 BLB3 WL15 VDD VSS hs_bitcell
Xbit_r15_c4 BL4 BLB4 WL15 VDD VSS hs_bitcell
Xbit_r15_c5 BL5 BLB5 WL15 VDD VSS hs_bitcell
Xbit_r15_c6 BL6 BLB6 WL15 VDD VSS hs_bitcell
Xbit_r15_c7 BL7 BLB7 WL15 VDD VSS hs_bitcell
Xstrap_r15_p10 VDD VSS hs_strap
Xbit_r15_c8 BL8 BLB8 WL15 VDD VSS hs_bitcell
Xbit_r15_c9 BL9 BLB9 WL15 VDD VSS hs_bitcell
Xbit_r15_c10 BL10 BLB10 WL15 VDD VSS hs_bitcell
Xbit_r15_c11 BL11 BLB11 WL15 VDD VSS hs_bitcell
Xbit_r15_c12 BL12 BLB12 WL15 VDD VSS hs_bitcell
Xbit_r15_c13 BL13 BLB13 WL15 VDD VSS hs_bitcell
Xbit_r15_c14 BL14 BLB14 WL15 VDD VSS hs_bitcell
Xbit_r15_c15 BL15 BLB15 WL15 VDD VSS hs_bitcell
Xstrap_r15_p19 VDD VSS hs_strap
Xdummy_r15_right VDD VDD VDD VSS hs_dummy
Xdummy_top_left VDD VDD VDD VSS hs_dummy
Xstrap_top_p1 VDD VSS hs_strap
Xdummy_top_c0 BL0 BLB0 VDD VSS hs_dummy
Xdummy_top_c1 BL1 BLB1 VDD VSS hs_dummy
Xdummy_top_c2 BL2 BLB2 VDD VSS hs_dummy
Xdummy_top_c3 BL3 BLB3 VDD VSS hs_dummy
Xdummy_top_c4 BL4 BLB4 VDD VSS hs_dummy
Xdummy_top_c5 BL5 BLB5 VDD VSS hs_dummy
Xdummy_top_c6 BL6 BLB6 VDD VSS hs_dummy
Xdummy_top_c7 BL7 BLB7 VDD VSS hs_dummy
Xstrap_top_p10 VDD VSS hs_strap
Xdummy_top_c8 BL8 BLB8 VDD VSS hs_dummy
Xdummy_top_c9 BL9 BLB9 VDD VSS hs_dummy
Xdummy_top_c10 BL10 BLB10 VDD VSS hs_dummy
Xdummy_top_c11 BL11 BLB11 VDD VSS hs_dummy
Xdummy_top_c12 BL12 BLB12 VDD VSS hs_dummy
Xdummy_top_c13 BL13 BLB13 VDD VSS hs_dummy
Xdummy_top_c14 BL14 BLB14 VDD VSS hs_dummy
Xdummy_top_c15 BL15 BLB15 VDD VSS hs_dummy
Xstrap_top_p19 VDD VSS hs_strap
Xdummy_top_right VDD VDD VDD VSS hs_dummy
.ends hs_sram16x16
