* row 15's access device on BLB, so BL has no tap on row 15; two cells of column 3 and one of column 4, in the form Magic extracts the tile
.subckt hs_sram16x16 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS
X0a BL3__label1xt0 WL0__label9xt0 xbit_r0_c3_q VSS__label2xt0 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X1a BL3__label1xt1 WL1__label9xt1 xbit_r1_c3_q VSS__label2xt1 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X2a BL3__label1xt2 WL2__label9xt2 xbit_r2_c3_q VSS__label2xt2 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X3a BL3__label1xt3 WL3__label9xt3 xbit_r3_c3_q VSS__label2xt3 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X4a BL3__label1xt4 WL4__label9xt4 xbit_r4_c3_q VSS__label2xt4 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X5a BL3__label1xt5 WL5__label9xt5 xbit_r5_c3_q VSS__label2xt5 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X6a BL3__label1xt6 WL6__label9xt6 xbit_r6_c3_q VSS__label2xt6 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X7a BL3__label1xt7 WL7__label9xt7 xbit_r7_c3_q VSS__label2xt7 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X8a BL3__label1xt8 WL8__label9xt8 xbit_r8_c3_q VSS__label2xt8 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X9a BL3__label1xt9 WL9__label9xt9 xbit_r9_c3_q VSS__label2xt9 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X10a BL3__label1xt10 WL10__label9xt10 xbit_r10_c3_q VSS__label2xt10 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X11a BL3__label1xt11 WL11__label9xt11 xbit_r11_c3_q VSS__label2xt11 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X12a BL3__label1xt12 WL12__label9xt12 xbit_r12_c3_q VSS__label2xt12 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X13a BL3__label1xt13 WL13__label9xt13 xbit_r13_c3_q VSS__label2xt13 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X14a BL3__label1xt14 WL14__label9xt14 xbit_r14_c3_q VSS__label2xt14 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X15a BLB3__label1xt15 WL15__label9xt15 xbit_r15_c3_q VSS__label2xt15 sg13_lv_nmos ad=0.1p pd=1u as=56f ps=0.7u w=0.15u l=0.13u
X100 xbit_r0_c3_q xbit_r0_c3_qb VSS__label2xt0 VSS sg13_lv_nmos w=0.3u l=0.13u
X101 BL4__label5xt0 WL0__label9xt20 xbit_r0_c4_q VSS sg13_lv_nmos w=0.15u l=0.13u
X102 BL4__label5xt1 WL5__label9xt21 xbit_r5_c4_q VSS sg13_lv_nmos w=0.15u l=0.13u
X103 xbit_r0_c4_q xbit_r0_c4_qb VSS VSS sg13_lv_nmos w=0.3u
Rw0 BL3 BL3__label1xt0 2.5
Rg0 VSS VSS__label2xt0 1.5
Rl0 WL0 WL0__label9xt0 3.0
Rw1 BL3 BL3__label1xt1 2.5
Rg1 VSS VSS__label2xt1 1.5
Rl1 WL1 WL1__label9xt1 3.0
Rw2 BL3 BL3__label1xt2 2.5
Rg2 VSS VSS__label2xt2 1.5
Rl2 WL2 WL2__label9xt2 3.0
Rw3 BL3 BL3__label1xt3 2.5
Rg3 VSS VSS__label2xt3 1.5
Rl3 WL3 WL3__label9xt3 3.0
Rw4 BL3 BL3__label1xt4 2.5
Rg4 VSS VSS__label2xt4 1.5
Rl4 WL4 WL4__label9xt4 3.0
Rw5 BL3 BL3__label1xt5 2.5
Rg5 VSS VSS__label2xt5 1.5
Rl5 WL5 WL5__label9xt5 3.0
Rw6 BL3 BL3__label1xt6 2.5
Rg6 VSS VSS__label2xt6 1.5
Rl6 WL6 WL6__label9xt6 3.0
Rw7 BL3 BL3__label1xt7 2.5
Rg7 VSS VSS__label2xt7 1.5
Rl7 WL7 WL7__label9xt7 3.0
Rw8 BL3 BL3__label1xt8 2.5
Rg8 VSS VSS__label2xt8 1.5
Rl8 WL8 WL8__label9xt8 3.0
Rw9 BL3 BL3__label1xt9 2.5
Rg9 VSS VSS__label2xt9 1.5
Rl9 WL9 WL9__label9xt9 3.0
Rw10 BL3 BL3__label1xt10 2.5
Rg10 VSS VSS__label2xt10 1.5
Rl10 WL10 WL10__label9xt10 3.0
Rw11 BL3 BL3__label1xt11 2.5
Rg11 VSS VSS__label2xt11 1.5
Rl11 WL11 WL11__label9xt11 3.0
Rw12 BL3 BL3__label1xt12 2.5
Rg12 VSS VSS__label2xt12 1.5
Rl12 WL12 WL12__label9xt12 3.0
Rw13 BL3 BL3__label1xt13 2.5
Rg13 VSS VSS__label2xt13 1.5
Rl13 WL13 WL13__label9xt13 3.0
Rw14 BL3 BL3__label1xt14 2.5
Rg14 VSS VSS__label2xt14 1.5
Rl14 WL14 WL14__label9xt14 3.0
Rw15 BL3 BL3__label1xt15 2.5
Rg15 VSS VSS__label2xt15 1.5
Rl15 WL15 WL15__label9xt15 3.0
Rl20 WL0 WL0__label9xt20 3.0
Rl21 WL5 WL5__label9xt21 3.0
Rw40 BL4 BL4__label5xt0 2.0
Cw1 BL3__label1xt0 BLB2__label7xt0 0.5f
Cw2 BL3__label1xt3 VSS 1.25f
Cw3 BL4__label5xt0 BLB4 0.75f
Cw4 BL3__label1xt5 xbit_r5_c3_q 0.2f
.ends hs_sram16x16
