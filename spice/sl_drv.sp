* sl_drv: one column's search-line pair driver for the Doltag TCAM macro.
* SL = SEN & SLI, SLB = SEN & SLBI (a masked key bit has SLI = SLBI = 0, so both lines stay low).
* Each line: a NAND2 gate and one inverter. Load per line: 18 compare-stack NMOS gates
* (sg13_lv_nmos w=0.5u l=0.13u, ~1 fF each) and ~13 fF of wire (18 rows x 3.5 um), ~31 fF.
* Fan-out: NAND2 -> inverter ~1:5, inverter -> line ~1:4 (delay_fo4.csv, rows fo4_*).
.subckt sl_drv SLI SLBI SEN SL SLB VDD VSS
* --- SL path
XMNA1 NA SEN XA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    ; NAND2 series pair, 2x a 0.4u unit so the fall matches the rise
XMNA2 XA SLI VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   ; NAND2 series pair
XMPA1 NA SEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND2 pull-up; SEN sees 1.4 um of gate (16 columns on SEN)
XMPA2 NA SLI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND2 pull-up
XMNO1 SL NA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    ; output pull-down: discharges ~31 fF, FO ~4 (delay_fo4.csv fo4_*)
XMPO1 SL NA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; output pull-up: the search edge; 2x NMOS for mobility
* --- SLB path (same sizes)
XMNB1 NB SEN XB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1            ; NAND2 series pair, as XMNA1: SLB matches SL in delay
XMNB2 XB SLBI VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1          ; NAND2 series pair, as XMNA2
XMPB1 NB SEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1           ; NAND2 pull-up, as XMPA1
XMPB2 NB SLBI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1          ; NAND2 pull-up, as XMPA2
XMNO2 SLB NB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1           ; output pull-down, as XMNO1 (same load, 18 gates and the wire)
XMPO2 SLB NB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2             ; output pull-up, as XMPO1
.ends sl_drv
