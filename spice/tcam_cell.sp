* tcam_cell: one NOR-type ternary CAM cell (16T): two 6T bits A and B and two compare stacks.
* Stored value: 1 = (A=1, B=0), 0 = (A=0, B=1), X = (A=0, B=0). Search key 1: SL=1, SLB=0;
* key 0: SL=0, SLB=1; masked: both 0. A miss opens ML-A-SLB (stored 1, key 0) or ML-B-SL
* (stored 0, key 1) to VSS.
* Stack order: the data-gated device sits at the ML, the search-gated device at VSS. The stack's
* inner node is then on the ML only while its bit is 1, and it is charged with the ML during
* precharge (search lines low), so a search never shares charge from a matching ML into an empty
* inner node, whatever the cell stored or was searched before. With the search device at the ML,
* the first match search after a write could share up to 16 inner nodes (about 8 fF from 0 V)
* with the ML, a droop of about 0.2 V against the 145 mV match allowance.
* Tables: sizing/tables/gmid_corners.csv (rows cited as device corner L).
.subckt tcam_cell BLA BLAB BLB BLBB WL SL SLB ML VDD VSS
* ---- bit A: storage nodes A (true) and AB
* pull-down 2x the access device (cell ratio 1.5 with ng=1 at L=0.13: read-stable with the bit
* line at VDD); pull-up minimum, writable through the access device. gmid_corners.csv nmos tt L=0.13
XMPDA  AB  A   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1   ; pull-down, ratio 1.5 to access
XMPUA  AB  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   ; pull-up, minimum W: weaker than access for write
XMPDAB A   AB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1   ; pull-down, ratio 1.5 to access
XMPUAB A   AB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   ; pull-up, minimum W
XMAXA  BLA  WL A   VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   ; access, 0.2 um: write beats the 0.15 um pull-up
XMAXAB BLAB WL AB  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   ; access
* ---- bit B: storage nodes B (true) and BB, same sizes as bit A
XMPDB  BB  B   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1   ; pull-down, ratio 1.5 to access
XMPUB  BB  B   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   ; pull-up, minimum W
XMPDBB B   BB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1   ; pull-down, ratio 1.5 to access
XMPUBB B   BB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   ; pull-up, minimum W
XMAXB  BLB  WL B   VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   ; access
XMAXBB BLBB WL BB  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1   ; access
* ---- compare stacks, 0.5 um = 3.3x minimum width each device.
* Drive: two 0.5 um devices in series at ss_hot (ion 217 uA/um, gmid_corners.csv nmos ss_hot
* L=0.13) sink about 50 uA, which takes a 40 fF ML 0.45 V down in about 0.4 ns against 750 ps.
* Spread: delvto 3.9 mV um / sqrt(0.5 x 0.13) = 15 mV a device, about 3% of stack current,
* under the 25 mV row-to-replica budget at the strobe. L = 0.13: minimum L leaks least on this
* kit (ioff 7.1 nA/um at ff_hot against 41.5 at L=0.35, gmid_corners.csv nmos ff_hot), which
* sets the keeper's load: 32 stacks x 3.6 nA = 0.11 uA at ff_hot.
XMCA   ML  A   NA  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1   ; data A at the ML
XMCSB  NA  SLB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1   ; search SLB at VSS
XMCB   ML  B   NB  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1   ; data B at the ML
XMCSL  NB  SL  VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1   ; search SL at VSS
.ends tcam_cell
