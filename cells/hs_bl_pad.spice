* hs_bl_pad: bitline padding, hand-written schematic
* Four equal gate capacitors, so that the halved replica load keeps two of them.
.subckt hs_bl_pad BL VSS
XC0 VSS BL VSS VSS sg13_lv_nmos w=1u l=2.3u ng=1
XC1 VSS BL VSS VSS sg13_lv_nmos w=1u l=2.3u ng=1
XC2 VSS BL VSS VSS sg13_lv_nmos w=1u l=2.3u ng=1
XC3 VSS BL VSS VSS sg13_lv_nmos w=1u l=2.3u ng=1
.ends hs_bl_pad
