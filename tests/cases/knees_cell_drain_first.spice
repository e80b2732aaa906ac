* Hand-written one cell with both pull-downs listed drain, gate, source, for tests/test_knees.py
.subckt cell1 WL0 BL0 BLB0 VDD VSS
X0 xbit_r0_c0_q__a_916_133t0 xbit_r0_c0_qb VSS__label2xt9 VSS__label2xt1 sg13_lv_nmos w=0.3u l=0.13u
X1 xbit_r0_c0_qb__a_942_312t1 xbit_r0_c0_q VSS__label2xt4 VSS__label2xt1 sg13_lv_nmos w=0.3u l=0.13u
X2 VDD__label3xt5 xbit_r0_c0_qb xbit_r0_c0_q__a_916_133t1 VDD__label3xt5 sg13_lv_pmos w=0.15u l=0.13u
X3 xbit_r0_c0_qb__a_942_312t0 xbit_r0_c0_q VDD__label3xt6 VDD__label3xt5 sg13_lv_pmos w=0.15u l=0.13u
X4 xbit_r0_c0_q__a_916_133t0 WL0__label1xt2 BL0__label4xt1 VSS__label2xt2 sg13_lv_nmos w=0.15u l=0.13u
X5 BLB0__label5xt1 WL0__label1xt2 xbit_r0_c0_qb__a_942_312t1 VSS__label2xt2 sg13_lv_nmos w=0.15u l=0.13u
.ends cell1
