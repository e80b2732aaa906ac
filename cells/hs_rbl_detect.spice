* hs_rbl_detect: replica bitline detector, SE buffer and DONE, hand-written schematic
.subckt hs_rbl_detect RBL PCHB SE DONE VDD VSS

* detector
XDN DET RBL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDP DET RBL VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* SE gated by PCHB
XGNA SEB DET GM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGNB GM PCHB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGPA SEB DET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGPB SEB PCHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSN SE SEB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XSP SE SEB VDD VDD sg13_lv_pmos w=14u l=0.13u ng=5

* DONE buffer
XB1N DETB DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XB1P DETB DET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XB2N DONE DETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB2P DONE DETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends hs_rbl_detect
