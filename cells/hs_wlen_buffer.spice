* hs_wlen_buffer: WLEN input buffer, hand-written schematic
* WLI drives the replica word line and every row driver, WLW the write drivers, so that the
* lead of the replica word line depends on this one buffer and not on the edge at the pin.
.subckt hs_wlen_buffer WLEN WLI WLW VDD VSS
XAN WLN WLEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XAP WLN WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* row and replica branch
XIN WLI WLN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XIP WLI WLN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* write branch
XWN WLW WLN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XWP WLW WLN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends hs_wlen_buffer
