* dly_line: 4-bit current-starved strobe delay line for the Doltag TCAM macro.
* SAE rises t0 + CODE x tstep after DLI rises (CODE = C3..C0, C3 = MSB) and falls soon after DLI falls.
*
* Structure, and why: one current-starved ramp node RMP, discharged by a constant current that
* mirrors the bench bias, loaded by 15 identical unit capacitors switched in binary groups
* (1, 2, 4, 8 units by C0..C3). tstep = Cu x dV / I is the difference between two codes, so the
* fixed parts of the path (input buffers, the detector and the output buffers) fall into t0 only,
* and every step is one unit capacitor: monotonic by construction, with no mux-path mismatch.
* Supply dependence: the ramp is sensed by a low-trip detector (strong NMOS, weak PMOS) that
* switches near Vtn, so dV = VDD - Vtn - d: at 1.08 V the slow process has the higher Vtn, at 1.32 V
* the fast process the lower, and the starving device's output conductance adds current with VDD.
* With an ideal unit capacitor the ramp's delay per fF spreads 1.10 (max/min) over the seven corners
* (delay_stage.csv, rows lowtrip_*). Each unit is half MOS gate cap, half MIM, meant to cancel their
* opposite process drifts; in this first cut the block's tstep still spreads 54 to 94 ps over the
* corners (bench dly_line), so the cap mix and the mirror ratio are not final.
* Bias: the bench feeds IBIAS = 10 uA into the diode XMB; the starving device mirrors it at 24:1 (240 uA,
* drawn only while RMP ramps).
.subckt dly_line DLI SAE C0 C1 C2 C3 IBIAS VDD VSS
* --- bias mirror: IBIAS = 20 uA into the diode, 80 uA ramp current (delay_stage.csv, rows lowtrip_*)
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; diode for IBIAS = 10 uA; L=0.5u for the mirror's output resistance; L=0.5u for output resistance
XMS S IBIAS VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4      ; ramp current source, 24:1 mirror -> 240 uA; saturated down to RMP ~0.35 V (table rows lowtrip_*)
XMBC VSS IBIAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1    ; ~1.3 pF holds the mirror gate: XMS goes triode (rest) to saturation (ramp) and its gate charge moves; the diode (7 kohm) alone recovers over ~1.5 ns, which bends the code curve
* --- input buffer: a fast, sharp edge on the starved inverter so the precharge PMOS does not fight the ramp
XIA1 DLB DLI VDD VSS dly_inv wn=1u wp=1.5u             ; FO ~6 into XIA2 (delay_fo4.csv); 2.5 um of gate on DLI
XIA2 DLC DLB VDD VSS dly_inv wn=3u wp=4.5u            ; drives XMN (5u), XMP (3u) and 15 precharge PMOS (7.5u): a sharp edge so XMP does not fight the ramp
* --- starved inverter: RMP precharged high while DLI is low, ramps down at I/C while DLI is high
XMP RMP DLC VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1        ; precharge of RMP (the units precharge themselves): SAE falls 0.47 ns after DLI at ss_hot
XMN RMP DLC S VSS sg13_lv_nmos w=5u l=0.13u ng=2        ; input switch: drops <0.1 V at 240 uA so the mirror stays saturated
* --- unit capacitors: NMOS gate caps (in inversion over the ramp, which ends near Vtn) behind transmission gates
XU0  RMP C0 C0B DLC VDD VSS dly_unit
XU1  RMP C1 C1B DLC VDD VSS dly_unit
XU2  RMP C1 C1B DLC VDD VSS dly_unit
XU3  RMP C2 C2B DLC VDD VSS dly_unit
XU4  RMP C2 C2B DLC VDD VSS dly_unit
XU5  RMP C2 C2B DLC VDD VSS dly_unit
XU6  RMP C2 C2B DLC VDD VSS dly_unit
XU7  RMP C3 C3B DLC VDD VSS dly_unit
XU8  RMP C3 C3B DLC VDD VSS dly_unit
XU9  RMP C3 C3B DLC VDD VSS dly_unit
XU10 RMP C3 C3B DLC VDD VSS dly_unit
XU11 RMP C3 C3B DLC VDD VSS dly_unit
XU12 RMP C3 C3B DLC VDD VSS dly_unit
XU13 RMP C3 C3B DLC VDD VSS dly_unit
XU14 RMP C3 C3B DLC VDD VSS dly_unit
* --- code inverters for the transmission gates' PMOS (static levels)
XI0 C0B C0 VDD VSS dly_inv wn=0.3u wp=0.45u             ; static select: drives 1, 2, 4, 8 TG gates, speed irrelevant
XI1 C1B C1 VDD VSS dly_inv wn=0.3u wp=0.45u
XI2 C2B C2 VDD VSS dly_inv wn=0.3u wp=0.45u
XI3 C3B C3 VDD VSS dly_inv wn=0.3u wp=0.45u
* --- detector: low trip (near Vtn), so dV = VDD - Vtn - d: at 1.08 V the slow process has the higher Vtn
XMDN DET RMP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; strong NMOS sets the trip near Vtn
XMDP DET RMP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1   ; weak PMOS: low trip; its slow rise is in t0 only
* --- output buffer to SAE (one sg13g2_buf_8 input, ~6 fF, and its wire)
XO1 DEB DET VDD VSS dly_inv wn=0.5u wp=0.75u            ; light load on the detector's slow edge
XO2 SAE DEB VDD VSS dly_inv wn=1u wp=1.5u               ; drives the buf_8 input and the wire to it
.ends dly_line

* unit capacitor: a transmission gate (full swing, so Cu follows RMP from VDD down to the detector's
* trip), a precharge PMOS and a hold PMOS on the cap side T, so every unit starts each ramp at VDD.
.subckt dly_unit RMP EN ENB PRE VDD VSS
XMTN RMP EN T VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; TG NMOS: carries the end of the ramp (RMP near Vtn); its lag Ron*Cu*slope shortens the low codes' steps
XMTP RMP ENB T VDD sg13_lv_pmos w=1u l=0.13u ng=1       ; TG PMOS: carries the top of the ramp
XMTQ T PRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1     ; precharges Cu to VDD while DLI is low (~0.4 ns at ss_hot)
XMTK T EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1     ; holds an unused unit at VDD (= RMP's rest level): no charge sharing when a code bit turns on
XMCU VSS T VSS VSS sg13_lv_nmos w=1.75u l=0.5u ng=1     ; MOS half of Cu (~9 fF): thinner oxide at ff -> more C
XCMU T VSS cap_cmim w=2.85u l=2.85u                      ; MIM half of Cu (~12.6 fF): wcs at ss -> more C; the halves cancel the process drift
.ends dly_unit

* plain CMOS inverter used inside the block
.subckt dly_inv Y A VDD VSS wn=0.5u wp=0.75u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends dly_inv
