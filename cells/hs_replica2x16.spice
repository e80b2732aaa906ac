* hs_replica2x16: written by python3 -m hasp_strap.netlist from the floorplan in
* hasp_strap/tile.py and the cell schematics; do not edit by hand
.subckt hs_replica2x16 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB RBL RBLB RWL VDD VSS
Xstrap_r0_p0 VDD VSS hs_strap
Xreplica_r0 RBL RBLB RWL VDD VSS hs_replica
Xbit_r0 BL BLB WL0 VDD VSS hs_bitcell
Xstrap_r0_p3 VDD VSS hs_strap
Xstrap_r1_p0 VDD VSS hs_strap
Xreplica_r1 RBL RBLB VSS VDD VSS hs_replica
Xbit_r1 BL BLB WL1 VDD VSS hs_bitcell
Xstrap_r1_p3 VDD VSS hs_strap
Xstrap_r2_p0 VDD VSS hs_strap
Xreplica_r2 RBL RBLB RWL VDD VSS hs_replica
Xbit_r2 BL BLB WL2 VDD VSS hs_bitcell
Xstrap_r2_p3 VDD VSS hs_strap
Xstrap_r3_p0 VDD VSS hs_strap
Xreplica_r3 RBL RBLB VSS VDD VSS hs_replica
Xbit_r3 BL BLB WL3 VDD VSS hs_bitcell
Xstrap_r3_p3 VDD VSS hs_strap
Xstrap_r4_p0 VDD VSS hs_strap
Xreplica_r4 RBL RBLB VSS VDD VSS hs_replica
Xbit_r4 BL BLB WL4 VDD VSS hs_bitcell
Xstrap_r4_p3 VDD VSS hs_strap
Xstrap_r5_p0 VDD VSS hs_strap
Xreplica_r5 RBL RBLB RWL VDD VSS hs_replica
Xbit_r5 BL BLB WL5 VDD VSS hs_bitcell
Xstrap_r5_p3 VDD VSS hs_strap
Xstrap_r6_p0 VDD VSS hs_strap
Xreplica_r6 RBL RBLB VSS VDD VSS hs_replica
Xbit_r6 BL BLB WL6 VDD VSS hs_bitcell
Xstrap_r6_p3 VDD VSS hs_strap
Xstrap_r7_p0 VDD VSS hs_strap
Xreplica_r7 RBL RBLB VSS VDD VSS hs_replica
Xbit_r7 BL BLB WL7 VDD VSS hs_bitcell
Xstrap_r7_p3 VDD VSS hs_strap
Xstrap_r8_p0 VDD VSS hs_strap
Xreplica_r8 RBL RBLB RWL VDD VSS hs_replica
Xbit_r8 BL BLB WL8 VDD VSS hs_bitcell
Xstrap_r8_p3 VDD VSS hs_strap
Xstrap_r9_p0 VDD VSS hs_strap
Xreplica_r9 RBL RBLB VSS VDD VSS hs_replica
Xbit_r9 BL BLB WL9 VDD VSS hs_bitcell
Xstrap_r9_p3 VDD VSS hs_strap
Xstrap_r10_p0 VDD VSS hs_strap
Xreplica_r10 RBL RBLB RWL VDD VSS hs_replica
Xbit_r10 BL BLB WL10 VDD VSS hs_bitcell
Xstrap_r10_p3 VDD VSS hs_strap
Xstrap_r11_p0 VDD VSS hs_strap
Xreplica_r11 RBL RBLB VSS VDD VSS hs_replica
Xbit_r11 BL BLB WL11 VDD VSS hs_bitcell
Xstrap_r11_p3 VDD VSS hs_strap
Xstrap_r12_p0 VDD VSS hs_strap
Xreplica_r12 RBL RBLB RWL VDD VSS hs_replica
Xbit_r12 BL BLB WL12 VDD VSS hs_bitcell
Xstrap_r12_p3 VDD VSS hs_strap
Xstrap_r13_p0 VDD VSS hs_strap
Xreplica_r13 RBL RBLB VSS VDD VSS hs_replica
Xbit_r13 BL BLB WL13 VDD VSS hs_bitcell
Xstrap_r13_p3 VDD VSS hs_strap
Xstrap_r14_p0 VDD VSS hs_strap
Xreplica_r14 RBL RBLB VSS VDD VSS hs_replica
Xbit_r14 BL BLB WL14 VDD VSS hs_bitcell
Xstrap_r14_p3 VDD VSS hs_strap
Xstrap_r15_p0 VDD VSS hs_strap
Xreplica_r15 RBL RBLB RWL VDD VSS hs_replica
Xbit_r15 BL BLB WL15 VDD VSS hs_bitcell
Xstrap_r15_p3 VDD VSS hs_strap
.ends hs_replica2x16
