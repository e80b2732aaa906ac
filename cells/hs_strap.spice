* hs_strap: ground strap and tap column, hand-written schematic
* The ptap1 and ntap1 are wires from VSS to the substrate and from VDD to the NWell.
.subckt hs_strap VDD VSS
.ends hs_strap
