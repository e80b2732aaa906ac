* hs_guard_ring: substrate tap ring around the sense amplifier's pair, hand-written schematic
* The ring is a wire from VSS to the substrate.
.subckt hs_guard_ring VSS
.ends hs_guard_ring
