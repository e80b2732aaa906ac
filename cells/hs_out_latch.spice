* hs_out_latch: output latch and DOUT buffer, hand-written schematic
* A set-reset latch of two NAND2, set and reset by NAND3 of SE, the inverse of WE and the
* inverse of a sense amplifier node. That node sits at VDD until the sense amplifier resolves,
* so neither input fires before then.
.subckt hs_out_latch SL SLB SE WE DOUT VDD VSS

* sense node inverters
XSN SN SL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP SN SL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSBN SBN SLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSBP SBN SLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* write enable inverse
XWN WEB WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XWP WEB WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* set, SE and WEB and SBN
XSA SETB SE SM VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XSB SM WEB SD VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XSC SD SBN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XSPA SETB SE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSPB SETB WEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSPC SETB SBN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* reset, SE and WEB and SN
XRA RESETB SE RM VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XRB RM WEB RD VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRC RD SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRPA RESETB SE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRPB RESETB WEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRPC RESETB SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* latch, O = NAND(SETB, OB) and OB = NAND(RESETB, O)
XOA O SETB OM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XOB OM OB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XOPA O SETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XOPB O OB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBA OB RESETB BM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XBB BM O VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XBPA OB RESETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBPB OB O VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* DOUT buffer
XDN DOUT OB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP DOUT OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends hs_out_latch
