* hs_sense_amp: latch sense amplifier, hand-written schematic
* The reset devices take PCHB, which is low only while SE is low. Driven by SE they would be on
* through the whole read and pull the bitlines up through the open isolation gates.
.subckt hs_sense_amp BL BLB SE PCHB SL SLB VDD VSS

* isolation gates
XIBL SL SE BL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XIBLB SLB SE BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* cross-coupled pair
XPL SL SLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPR SLB SL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNL SL SLB TAIL VSS sg13_lv_nmos w=1u l=0.26u ng=2
XNR SLB SL TAIL VSS sg13_lv_nmos w=1u l=0.26u ng=2
XDL TAIL VSS TAIL VSS sg13_lv_nmos w=0.5u l=0.26u ng=1
XDR TAIL VSS TAIL VSS sg13_lv_nmos w=0.5u l=0.26u ng=1

* tail
XT TAIL SE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset
XRL SL PCHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRR SLB PCHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends hs_sense_amp
