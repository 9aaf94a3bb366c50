* phase_gen: the Doltag macro's phase generator, on kit standard cells (sg13g2_stdcell).
* Non-overlapping by logic, not by chain length:
*   PRE_N = CLK | SEN               precharge (PRE_N low) only while CLK is low and SEN has fallen
*   SEN   = PRE_N & CKS             SEN's NAND takes the loaded PRE_N node itself, so SEN rises only
*                                   once PRE_N is high (two stages behind it)
*   CKS   = CLK & !SAEd             SAEd: SAE after a buffer and an inverter (about a flag latch's
*                                   delay), so SEN ends once the strobe is latched and stays low while
*                                   CLK is high; CKS is a NAND and an inverter, ready with PRE_N
*   DLI   = CLK & SRCH              the delay line's input, only in search cycles
*   WEN   = CLK & WR & !CLKd        CLKd: CLK through a kit delay cell: a self-timed write pulse
* CLK to SEN is four stages: CLK -> PON -> PRE_N -> SNN -> SEN. A logic interlock on the real PRE_N
* needs two stages to make PRE_N from CLK and two more to drive SEN's load; at ss_hot
* (fo4 ~120 ps, delay_fo4.csv row fo4_ss_hot) this floor is about 300 ps (drivers bench), against
* 408 ps for the previous NAND2_2/INV_8 chain with an INV/NOR2 CKS that arrived after PRE_N.
* CLK comes straight from the macro pin (the bench's series R) into five gate inputs (~25 fF).
.subckt phase_gen CLK SRCH WR SAE PRE_N SEN WEN DLI VDD VSS
* --- PRE_N: 18 precharge gates (pmos w=1u) and the wire, ~45 fF
XPO1 PON  CLK SEN VDD VSS sg13g2_nor2_2                  ; !(CLK | SEN); two in parallel: PON falls in 47 ps, not 63 (ss_hot)
XPO2 PON  CLK SEN VDD VSS sg13g2_nor2_2                  ; second half of the PON driver (same inputs, outputs joined)
XPB  PRE_N PON  VDD VSS sg13g2_inv_8                     ; FO ~4 into ~60 fF (gates, wire, SEN's NANDs); inv_4 rose 30 ps later
* --- SEN: 16 sl_drv inputs (2 x 1.4 um of gate each) and the wire, ~85 fF
XSD1 SD1  SAE  VDD VSS sg13g2_buf_1                      ; SAE delayed by about a flag latch (two gates)
XSD2 SDN  SD1  VDD VSS sg13g2_inv_1                      ; !SAEd, static at the CLK edge
XCN  CKN  CLK SDN VDD VSS sg13g2_nand2_2                 ; !(CLK & !SAEd): CLK on the top device; a falling NAND, not a rising NOR2
XCS  CKS  CKN VDD VSS sg13g2_inv_2                       ; CKS rises with PRE_N (108 against 105 ps, ss_hot); the INV/NOR2_2 form came 20 ps after it
XSN1 SNN  PRE_N CKS VDD VSS sg13g2_nand2_2               ; !(PRE_N & CKS); PRE_N on the top device (it arrives last)
XSN2 SNN  PRE_N CKS VDD VSS sg13g2_nand2_2               ; second half of SEN's NAND: ~FO2.7 into inv_8 (one nand2_2 was 30 ps slower)
XSI  SEN  SNN  VDD VSS sg13g2_inv_8                      ; FO ~5 into ~85 fF; inv_16 with three NANDs was no faster (304 ps)
* --- DLI
XDA  DLI  CLK SRCH VDD VSS sg13g2_and2_2                 ; drives the delay line's input only (~12 fF)
* --- WEN: a pulse of one sg13g2_dlygate4sd3_1 delay and an inverter from the rising edge
XW1  W2   CLK VDD VSS sg13g2_dlygate4sd3_1               ; one delay cell: two made WEN end 1.44 ns after the edge at ss_hot (over 1.2)
XW3  WDN  W2  VDD VSS sg13g2_inv_1                       ; !CLKd
XWA  WA   CLK WR WDN VDD VSS sg13g2_and3_2                      ; CLK and WR and !CLKd: the WEN pulse; and3_2 drives the buf_8 alone
XWB  WEN  WA  VDD VSS sg13g2_buf_8                       ; 18 wl_drv and 16 bl_drv inputs (4 NANDs each), ~110 fF
.ends phase_gen
