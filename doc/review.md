# Review table: the plan's design-review faults (DR1 to DR8)

Each fault of the plan's design review, the fix that the design carries, the test or run that shows
it, and its latest figure with the run that made it. "Schematic" figures come from ngspice on the
hand-written netlists with the kit's models; nothing here is extracted yet (no row is drawn).
Second-review cases are in doc/design_review.rst.

| fault | fix in the design | test that shows it | latest figure (source, run) |
|---|---|---|---|
| DR1 write still open when the next write arrives | WEN is a self-timed pulse from the CLK rising edge in phase_gen (one sg13g2_dlygate4sd3_1 and an and3), so WL and the bit lines close inside the high phase; bl_drv returns all bit lines high as WEN ends | macro deck: complementary words in neighbouring rows, calibration from power-up (function, cal_cycles, cal_ok); benches/drivers.sp (WEN width and end) | function: 0 wrong flags at all seven corners, ff_cold and ss_hot included; cal_cycles 14, CAL_ERR 0 (schematic, sign-off run of commit 5a6e404). WEN 230 to 522 ps wide, ending 398 to 902 ps after the edge, writes pass at tt, ss_hot, ff_cold (schematic, benches/drivers.sp, third cut of phase_gen) |
| DR2 precharge and search lines overlap | phase_gen: PRE_N = CLK or SEN, SEN = CLK and PRE_N and not SAE-delayed: non-overlapping by logic; tcam_ctrl changes SLI only on the CLK fall | macro deck prints phase_overlap_ps (project row phase_overlap, at most 0) and power at tt | phase_overlap_ps 0 at all seven corners, gap 75 to 180 ps; power 0.99 mW at tt (schematic, sign-off run of commit 5a6e404) |
| DR3 match replica without room at 1.08 V | VREF = vdd - 0.25 V, VREF_HI = VREF + 0.145 V (bench sources); CAL_ERR gives CODE = 15 | cal_cycles, cal_ok and function at ss_cold and ss_hot; sa_offset prints kick_mv | cal_ok and function met at ss_cold and ss_hot (CAL_ERR 0, 0 wrong flags; schematic, sign-off run of commit 5a6e404); kick on the ML 113 mV at tt (sa_offset, nominal; over its 50 mV budget, open) |
| DR4 miss replica decides after the strobe; VREF dips more than VREF_LO | one sg13g2_buf_8 drives SAE to all 18 amplifiers; DM = 0.2 V; MIM decoupling 32 pF on VREF, 2 pF each on VREF_HI and VREF_LO | margin_match and margin_miss on every real row at the strobe, every corner (macro deck) | margin_miss 114.9 mV at ss_hot (open: unmet, pending), 199 mV or more at the other corners; margin_match 310 mV or more (schematic, sign-off run of commit 5a6e404). Cause of the ss_hot shortfall found afterwards: the amplifier's slow reset (docs/failures.md) |
| DR5 row and replica discharge differ | compare stacks 0.5 um (3.3 times minimum width) | mismatch deck: mc_margin_match, mc_margin_miss over 10 samples | mc_margin_match 333.9 mV and mc_margin_miss 376.0 mV worst over 10 samples at tt (limit 80) (schematic, sign-off run of commit 5a6e404) |
| DR6 offset budget spent on the input pair | amplifier sized by the offset terms in quadrature, input gate counted in the ML load | sa_offset: sa_sigma over 30 samples; resolve_ps at ss_hot | sa_sigma 8.5 mV over 30 samples at tt (schematic, sign-off run of commit 5a6e404); resolve 320 / 370 / 330 ps at ss_hot at VREF / VREF_LO / VREF_HI levels (schematic, sa_offset nominal, second cut of the amplifier) |
| DR7 delay-line step too coarse or too short | switched-capacitor ramp: a step is one unit capacitor; t0 shortened by a charge step | dly_line block bench at every corner (project rows dly_tstep_min, dly_tstep_max, dly_monotonic); model_agreement comes with the model | steps 55.2 (ss_hot) to 70.3 ps (ss_cold: dly_tstep_max unmet, pending), t0 238 ps at ff_cold, code 15 at 1,247 ps at ss_hot, monotonic at all seven (schematic, benches/dly_line.sp in the sign-off run of commit 5a6e404); model_agreement comes with the model |
| DR8 CI does not fit its time | droop searches only where the corner sets droop; 26-cycle mismatch deck; 50 ps print step, KLU | README: single-core macro time at tt and ss_hot, CI wall time | macro deck 44 min at tt and 46 min at ss_hot, one ngspice thread each, eight runs sharing eight cores; CI wall time 4,881 s (81 minutes, under the 90-minute bound, over the 45-minute target) (the run of commit 5a6e404) |
