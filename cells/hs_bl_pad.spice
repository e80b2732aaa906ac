* hs_bl_pad: bitline padding, hand-written schematic
* One NMOS gate capacitor of two fingers from the bitline to VSS, about 120 fF. VDD reaches
* only the well tie.
.subckt hs_bl_pad BL VDD VSS
XC0 VSS BL VSS VSS sg13_lv_nmos w=4u l=2.3u ng=2
.ends hs_bl_pad
