* cellsnm: read and hold butterfly of the lone hs_bitcell

VDD VDD 0 {vdd}
VSS VSS 0 0
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 {vdd}

* Force each storage node in its own copy of the cell, since ngspice cannot move a source
* between sweeps. Under mismatch the two copies differ, so run this bench without samples.
Xdut BL BLB WL VDD VSS hs_bitcell
VFORCE_Q xdut.q 0 0
Xtwin BL BLB WL VDD VSS hs_bitcell
VFORCE_QB xtwin.qb 0 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* read, word line high
dc vforce_q 0 $supply 1m
wrdata read_force_q.dat v(xdut.qb)
dc vforce_qb 0 $supply 1m
wrdata read_force_qb.dat v(xtwin.q)

* hold, word line low
alter vwl dc=0
dc vforce_q 0 $supply 1m
wrdata hold_force_q.dat v(xdut.qb)
dc vforce_qb 0 $supply 1m
wrdata hold_force_qb.dat v(xtwin.q)
.endc
.end
