* sa: StrongARM latch sense amplifier with a NAND SR latch and a flag buffer.
* INP = ML, INN = reference. SAE high evaluates, SAE low resets (OP, ON, P, Q precharged to VDD,
* tail off). FLAG = 1 when INP > INN at the SAE rising edge; it holds while SAE is low.
* Input pair NMOS: both inputs lie between about 0.6 V and VDD - 0.1 V (VT 0.34 V at ss_cold for
* L = 0.35: 361 mV at ss_cold, gmid_corners.csv nmos ss_cold L=0.35). The pair's drains P, Q are not the latch
* outputs: the cross-coupled NMOS sit between, so the full-swing outputs do not reach the input
* gates directly (kick), and P, Q are precharged so each decision starts from the same state.
* Offset budget (delvto sigma 3.9 mV um / sqrt(WL) NMOS, 2.2 PMOS; pair in quadrature x sqrt 2):
*   input pair 3.4 x 0.35 = 1.19 um2: 3.6 mV a device, 5.1 mV the pair
*   latch NMOS 2.0 x 0.15 = 0.3 um2: 7.1 mV a device, 10 mV the pair, about 3.4 mV at the input
*     through a pair gain of about 3
*   latch PMOS 1.0 x 0.15 = 0.15 um2: 5.7 mV a device, 8 mV the pair, about 2.7 mV at the input
* At fixed area the latch takes the short L (0.15, not 0.3): W/L 4x, regeneration faster; at
* ss_hot SAE to FLAG went 631 -> 530 ps (sa_offset). The input pair at L = 0.35 (the floor):
* 530 -> 503 ps.
*   with factuo and W, L terms about 7 mV in quadrature, against 9.
* Tables: sizing/tables/gmid_corners.csv and gmid_tt.csv (rows cited as device corner L).
.subckt sa INP INN SAE FLAG VDD VSS
* ---- StrongARM
* tail: minimum L, wide, so that the pair's sources fall fast at the strobe (ion 217 uA/um at
* ss_hot gives about 0.4 mA, the pair's common-mode current at 0.83 V in)
XMT    TAIL SAE  VSS  VSS sg13_lv_nmos w=2.0u  l=0.13u ng=1  ; tail switch
* input pair, separate instances: 1.19 um2 each for offset, L = 0.35 um. gmid_corners.csv nmos
* tt L=0.35: Cgg 2.7 fF/um, so about 9 fF of gate, the ML's amplifier load
XMIP   P    INP  TAIL VSS sg13_lv_nmos w=3.4u  l=0.35u ng=1  ; input INP (ML)
XMIN   Q    INN  TAIL VSS sg13_lv_nmos w=3.4u  l=0.35u ng=1  ; input INN (reference)
* kick compensation: an NMOS gate on each input, source and drain on SAE. While SAE is low its
* channel is on and holds Cox W L (Vin - VT); SAE rising empties it, returning to the input the
* charge that the input device's channel draws as its source falls at the strobe (about 4 fC: on
* a 55 fF ML a 70 to 90 mV dip, most of it before the decision; the reference's 2 pF does not
* follow, so it was a systematic offset of +89 mV at tt without compensation). W = 1.4 um
* x 0.5 um (0.59 of the input gate's area) nulls the systematic offset (sa_offset, input
* 2.4 x 0.5 at tt: -6.5 mV at 1.4 um, +18 mV at 1.0, +44 mV at 0.6; with the final input pair
* +1.3 mV at ss_hot); a full-size one overshoots. The one on INN keeps the pair
* symmetric and cancels the same draw on the shared reference.
XMKIP  SAE  INP  SAE  VSS sg13_lv_nmos w=1.4u  l=0.5u  ng=1  ; kick compensation on INP
XMKIN  SAE  INN  SAE  VSS sg13_lv_nmos w=1.4u  l=0.5u  ng=1  ; kick compensation on INN
* cross-coupled NMOS: 0.3 um2 for offset (W 2.0, L 0.15)
XMNP   ON   OP   P    VSS sg13_lv_nmos w=2.0u  l=0.15u ng=1  ; latch NMOS, ON side
XMNN   OP   ON   Q    VSS sg13_lv_nmos w=2.0u  l=0.15u ng=1  ; latch NMOS, OP side
* cross-coupled PMOS: 0.15 um2 for offset (W 1.0, L 0.15)
XMPP   ON   OP   VDD  VDD sg13_lv_pmos w=1.0u  l=0.15u ng=1  ; latch PMOS, ON side
XMPN   OP   ON   VDD  VDD sg13_lv_pmos w=1.0u  l=0.15u ng=1  ; latch PMOS, OP side
* reset PMOS: restore ON, OP, P, Q to VDD within the low half of SAE (about 1 ns); small, as
* their drains load the latch. ion 121 uA/um at ss_hot (pmos ss_hot L=0.13)
XMRON  ON   SAE  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; reset ON
XMROP  OP   SAE  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; reset OP
XMRP   P    SAE  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; reset P
XMRQ   Q    SAE  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; reset Q
* ---- NAND SR latch: ON low (INP > INN) sets M = 1, OP low resets it. Both high in reset: hold.
* Each StrongARM output drives one NAND input, so the two sides see equal loads.
* M = NAND(ON, MB), MB = NAND(OP, M). Series NMOS 0.6 um, PMOS 0.45: with 0.3/0.3 the M to MB
* stage alone took 143 ps at ss_hot; 0.6/0.45 brought SAE to FLAG from 503 to 462 ps.
XMS1N  M    ON   S1   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1  ; NAND(ON, MB), series NMOS
XMS2N  S1   MB   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1  ; NAND(ON, MB), series NMOS
XMS1P  M    ON   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1  ; NAND(ON, MB) pull-up
XMS2P  M    MB   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1  ; NAND(ON, MB) pull-up
XMR1N  MB   OP   R1   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1  ; NAND(OP, M), series NMOS
XMR2N  R1   M    VSS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1  ; NAND(OP, M), series NMOS
XMR1P  MB   OP   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1  ; NAND(OP, M) pull-up
XMR2P  MB   M    VDD  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1  ; NAND(OP, M) pull-up
* ---- flag buffer: FLAG = not MB = M. Drives about 10 fF of pin wire and a kit buffer input
* (about 2 fF): 0.6/1.2 um switches 12 fF in about 40 ps at ss_hot (nmos ss_hot L=0.13 217 uA/um).
XMBN   FLAG MB   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; flag buffer pull-down
XMBP   FLAG MB   VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1  ; flag buffer pull-up, 2x for PMOS mobility
.ends sa
