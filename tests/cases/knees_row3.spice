* Hand-written three-cell row in the style of Magic's extraction, for tests/test_knees.py
* Column 0 is mirrored, so columns 0 and 1 share knee A (VSS__label2xt9) and columns 1 and 2
* share knee B (VSS__label2xt12).
.subckt other_block A B VSS
M1 A B VSS VSS nmos w=1u l=1u
.ends other_block

.subckt row3 WL0 BL0 BLB0 BL1 BLB1 BL2 BLB2 VDD
+ VSS
* column 0, pull-downs with the drain listed first and then the source
X0 xbit_r0_c0_q__a_916_133t0 xbit_r0_c0_qb VSS__label2xt9 VSS__label2xt1 sg13_lv_nmos ad=56.25f pd=0.71u
+ as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 xbit_r0_c0_qb__a_942_312t1 xbit_r0_c0_q VSS__label2xt4 VSS__label2xt1 sg13_lv_nmos ad=56.25f pd=0.71u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 VDD__label3xt5 xbit_r0_c0_qb xbit_r0_c0_q__a_916_133t1 VDD__label3xt5 sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 xbit_r0_c0_qb__a_942_312t0 xbit_r0_c0_q VDD__label3xt6 VDD__label3xt5 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 xbit_r0_c0_q__a_916_133t0 WL0__label1xt2 BL0__label4xt1 VSS__label2xt2 sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X5 BLB0__label5xt1 WL0__label1xt2 xbit_r0_c0_qb__a_942_312t1 VSS__label2xt2 sg13_lv_nmos ad=0.1005p pd=1.34u as=56.25f ps=0.71u w=0.15u l=0.13u pre_layout=0

* column 1, pull-downs with the source listed first
X6 VSS__label2xt9 xbit_r0_c1_qb xbit_r0_c1_q__a_1450_133t0 VSS__label2xt3 sg13_lv_nmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X7 VSS__label2xt12 xbit_r0_c1_q xbit_r0_c1_qb__a_1476_312t1 VSS__label2xt3 sg13_lv_nmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X8 VDD__label3xt7 xbit_r0_c1_qb xbit_r0_c1_q__a_1450_133t1 VDD__label3xt5 sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 xbit_r0_c1_qb__a_1476_312t0 xbit_r0_c1_q VDD__label3xt7 VDD__label3xt5 sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X10 BL1__label6xt1 WL0__label1xt3 xbit_r0_c1_q__a_1450_133t0 VSS__label2xt3 sg13_lv_nmos ad=0.1005p pd=1.34u as=56.25f ps=0.71u w=0.15u l=0.13u pre_layout=0
X11 xbit_r0_c1_qb__a_1476_312t1 WL0__label1xt3 BLB1__label7xt1 VSS__label2xt3 sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0

* column 2, one pull-down each way round
X12 VSS__label2xt15 xbit_r0_c2_qb xbit_r0_c2_q__a_1984_133t1 VSS__label2xt8 sg13_lv_nmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X13 xbit_r0_c2_qb__a_2010_312t1 xbit_r0_c2_q VSS__label2xt12 VSS__label2xt8 sg13_lv_nmos ad=56.25f pd=0.71u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X14 VDD__label3xt8 xbit_r0_c2_qb xbit_r0_c2_q__a_1984_133t0 VDD__label3xt5 sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X15 xbit_r0_c2_qb__a_2010_312t0 xbit_r0_c2_q VDD__label3xt7 VDD__label3xt5 sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X16 xbit_r0_c2_q__a_1984_133t1 WL0__label1xt4 BL2__label8xt1 VSS__label2xt8 sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X17 BLB2__label9xt1 WL0__label1xt4 xbit_r0_c2_qb__a_2010_312t1 VSS__label2xt8 sg13_lv_nmos ad=0.1005p pd=1.34u as=56.25f ps=0.71u w=0.15u l=0.13u pre_layout=0

* a tie device with its gate on VDD, as Magic extracts under the well taps
X18 VSS__label2xt20 VDD__label3xt9 VSS__label2xt20 VSS__label2xt21 sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
* an instance of another model, which the reader leaves out
X19 WL0 BL0 VSS__label2xt1 other_block

Rw0 VSS VSS__label2xn1 2.42835
Rw1 VSS__label2xn1 VSS__label2xt9 11.25
Rw2 VSS__label2xn1 VSS__label2xt12 11.25
Rw3 xbit_r0_c1_q xbit_r0_c1_q__a_1450_133t0 3.2
Cw0 BL0__label4xt1 BLB0__label5xt1 3.36175e-16
Cw1 xbit_r0_c1_q VSS__label2xn1 2.1e-16
.ends row3
