* hs_replica_trim: switched replica bitline load of 1, 2 and 4 units and a fixed load, hand-written schematic
* A unit is a gate capacitor behind a PMOS switch. The switch passes the whole precharge level,
* and it stays on down to a threshold above VSS, below the detector's switching point.
.subckt hs_replica_trim RBL TRIM0 TRIM1 TRIM2 VDD VSS

* switch gates
XI0N T0B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P T0B TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N T1B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P T1B TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N T2B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P T2B TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* fixed load, which puts code 0 inside its window at every corner
XCF VSS RBL VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1

* TRIM0, one unit
XS0 RBL T0B L0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC0 VSS L0 VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1

* TRIM1, two units
XS1A RBL T1B L1A VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC1A VSS L1A VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1
XS1B RBL T1B L1B VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC1B VSS L1B VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1

* TRIM2, four units
XS2A RBL T2B L2A VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2A VSS L2A VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1
XS2B RBL T2B L2B VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2B VSS L2B VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1
XS2C RBL T2B L2C VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2C VSS L2C VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1
XS2D RBL T2B L2D VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2D VSS L2D VSS VSS sg13_lv_nmos w=1u l=1.35u ng=1
.ends hs_replica_trim
