* phase_gen: the Doltag macro's phase generator, on kit standard cells (sg13g2_stdcell).
* Non-overlapping by logic, not by chain length:
*   PRE_N = CLK | SEN               precharge (PRE_N low) only while CLK is low and SEN has fallen
*   SEN   = PRE_N & CKS             SEN rises only after PRE_N has risen (two gates behind it)
*   CKS   = CLK & !SAEd             SAEd: SAE after two buffers (about a flag latch's delay), so SEN
*                                   ends once the strobe is latched and stays low while CLK is high
*   DLI   = CLK & SRCH              the delay line's input, only in search cycles
*   WEN   = CLK & WR & !CLKd        CLKd: CLK through a kit delay cell: a self-timed write pulse
* CLK comes straight from the macro pin (the bench's series R) into five gate inputs (~12 fF).
.subckt phase_gen CLK SRCH WR SAE PRE_N SEN WEN DLI VDD VSS
* --- PRE_N: 18 precharge gates (pmos w=1u) and the wire, ~45 fF
XPO  PON  CLK SEN VDD VSS sg13g2_nor2_2                  ; !(CLK | SEN)
XPB  PRE_N PON  VDD VSS sg13g2_inv_4                     ; FO ~6 into ~45 fF
* --- SEN: 16 sl_drv inputs (2 x 1.4 um of gate each) and the wire, ~80 fF
XCN  CKN  CLK  VDD VSS sg13g2_inv_1
XSD1 SD1  SAE  VDD VSS sg13g2_buf_1                      ; SAE delayed by about a flag latch (two gates)
XSD2 SD2  SD1  VDD VSS sg13g2_buf_1
XCS  CKS  CKN SD2 VDD VSS sg13g2_nor2_1                  ; CLK & !SAEd, ready as PRE_N rises
XSN  SNN  PRE_N CKS VDD VSS sg13g2_nand2_2               ; !(PRE_N & CKS)
XSI  SEN  SNN  VDD VSS sg13g2_inv_8                      ; FO ~4 into ~80 fF
* --- DLI
XDA  DLI  CLK SRCH VDD VSS sg13g2_and2_2                 ; drives the delay line's input buffer only
* --- WEN: a pulse of one sg13g2_dlygate4sd3_1 delay and an inverter from the rising edge
XW1  W2   CLK VDD VSS sg13g2_dlygate4sd3_1               ; one delay cell: two made WEN end 1.44 ns after the edge at ss_hot (over 1.2)
XW3  WDN  W2  VDD VSS sg13g2_inv_1                       ; !CLKd
XWA  WA   CLK WR WDN VDD VSS sg13g2_and3_2
XWB  WEN  WA  VDD VSS sg13g2_buf_8                       ; 18 wl_drv and 16 bl_drv inputs (4 NANDs each), ~110 fF
.ends phase_gen
