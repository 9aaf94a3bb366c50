Doltag design review
====================

1. Findings
-----------

The plan was reviewed three times by reviewers who had no part in it: once before any circuit
existed (DR1 to DR8), once more on the plan alone (cases S1 to S5), and once on the revised plan and
the first build's waveforms (R1 to R6). The table below keeps every finding with its failing case,
its severity, the fix or the reason for none, and the test or run that shows it with its latest
figure. "Extraction" figures simulate the drawn row's extraction (capacitance only) inside the
macro; "schematic" figures come from the hand-written netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 16 24

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Latest figure
   * - DR1
     - Back-to-back writes: WL16 still open while row 17's inverted far bit is driven, so CAL_ERR
     - High
     - WEN is a self-timed pulse from the CLK rising edge; bit lines return high as it ends
     - Macro deck (complementary words in neighbouring rows, calibration from power-up); write
       margin row
     - 0 wrong flags, CAL_ERR 0, write margin 237 to 368 ps (extraction, macro deck, commit
       3acc768, ss_cold, ss_hot, tt; ff_cold 179 ps)
   * - DR2
     - PRE_N opens while SEN is high at CLK fall; power 1.2 to 1.4 mW
     - Medium
     - Non-overlapping phases by logic (PRE_N = CLK or SEN, SEN = CLK and PRE_N and not SAEd)
     - Macro deck: phase_overlap_ps (project row), power at tt
     - Overlap 0 ps at every corner run; power 1.34 mW at tt (extraction, commit 3acc768). Open:
       at 333 MHz with a late strobe PRE_N falls 70 to 150 ps before the search lines
       (benches/drivers.sp, schematic)
   * - DR3
     - Match replica reads miss at 1.08 V (DH 170 mV against a 180 mV match margin)
     - High
     - DH = 120 mV + 3 sigma (VREF_HI = VREF + 145 mV), VREF = VDD - 0.25 V, CODE = 15 on CAL_ERR
     - cal_cycles, cal_ok and function at ss_cold and ss_hot
     - CAL_ERR 0 at every corner run, code 15 confirmed at ss_hot (extraction, commit 3acc768)
   * - DR4
     - Miss replica decides after the strobe; VREF dips more than VREF_LO
     - High
     - Matched strobe depth to rows and replicas; reference decoupling scaled to the amplifiers
     - margin_miss, margin_match at every corner
     - See R6 and the sign-off run in README
   * - DR5
     - Row and replica discharge differ by 30 to 45 mV at the strobe
     - Medium
     - Compare stacks 0.5 um (3.3 times minimum)
     - Mismatch deck, mc_margin_match and mc_margin_miss over 10 samples
     - See the sign-off run in README
   * - DR6
     - Offset budget spent on the input pair alone (14 mV against 12)
     - Medium
     - Offset terms in quadrature: pair 1.19 um2, latch NMOS 1.2 um2, latch PMOS 0.3 um2
     - sa_sigma over 30 samples
     - 7.38 mV (schematic, sa_offset at tt, 1.0 um reset); on the extraction see README
   * - DR7
     - Delay-line step too coarse at ff_cold or too short at ss_hot
     - Medium
     - Switched-capacitor ramp, one unit a step; charge step for t0
     - dly_line bench at every corner (project rows)
     - Steps 55.2 to 70.3 ps (dly_tstep_max pending), t0 238 ps at ff_cold, monotonic (schematic)
   * - DR8
     - CI over its time
     - Medium
     - Droop searches only at the droop corners; short mismatch deck; xtrtol 2 and a 70 ps step
     - One timed whole sign-off run
     - See README, section 4
   * - S1
     - Code frozen at power-up against later drift: a one-bit miss read as a match
     - High
     - Guard codes sized from a drift bench; references follow the supply (see R1, R2)
     - Drift bench at the ss and ff processes
     - See R1
   * - S2
     - A failed calibration passing every row on the fallback code
     - High
     - CAL_DONE rises with CAL_ERR; a set CAL_ERR counts as a wrong flag; project row cal_ok
     - cal_ok at every corner; tb/tb_cal.sv
     - CAL_ERR 0 at every corner run; tb_cal 856 checks pass (Icarus)
   * - S3
     - Write and idle cycles firing the strobe
     - Medium
     - DLI = CLK and SRCH
     - Macro deck: flags held through a write and an idle cycle
     - 0 wrong flags (extraction, commit 3acc768)
   * - S4
     - One noisy confirming search failing a good die
     - Low
     - Up to two retries, one code later each
     - tb/tb_cal.sv retry cases
     - Pass (Icarus)
   * - S5
     - The power row leaving out the macro's clocked logic
     - Medium
     - None yet: the flow and its power report are not built
     - signoff/pending (power_logic)
     - Transistors only: 1.34 mW at tt (extraction, commit 3acc768)
   * - R1
     - Guard codes too few for drift: an ss die calibrated at -40 C and 1.32 V strobes early at
       125 C and 1.08 V
     - High
     - Code override pin; drift bench; final code min(earliest + 1 + G, 15) with G = 10
     - Drift bench at ss_hot and ff_hot (project rows drift_function, drift_margin_miss)
     - With G = 6: flags right but the one-bit miss 128 mV (ss) and 24 mV (ff) above VREF at the
       sampling instant (extraction, commit 3acc768); G = 10 in the sign-off run in README
   * - R2
     - References held while the supply falls: a full match 10 mV above VREF reads miss
     - High
     - References defined as offsets below VDD; the drift bench moves them with its supply
     - Drift bench; ``python3 benches/drift.py --hold-refs`` as a record
     - The held-reference record was not run this time
   * - R3
     - At 333 MHz the next key reaches the array while the amplifiers still decide
     - Medium
     - sl_drv latches the column levels while SEN is high
     - benches/drivers.sp sl_glitch_mv; fast_333 with alternating keys
     - Glitch 337 mV before, 0.44 mV after (schematic, ss_hot, 333 MHz); fast_333 in README
   * - R4
     - The amplifier's memory test used a strobe the macro does not give
     - High
     - sa_offset driven with the macro's SAE at ss_hot and 333 MHz; reset PMOS 1.0 um
     - sa_offset mem_wrong (project row sa_memory), reset_left_mv
     - 0.3 um: 4 of 6 repeated, 316 mV left; 1.0 um: 0 at every corner (schematic)
   * - R5
     - CI time counted in cycles, not CPU time
     - Medium
     - Each bench's time recorded from one timed whole sign-off run
     - The sign-off run in README
     - See README, section 4
   * - R6
     - Margins read on the amplifier's own kick, at SAE 50 %
     - Medium
     - Margins read when SAE at the amplifiers crosses the tail's threshold; kick printed apart
     - Macro deck (margins, kick_mv); sa_offset (kick_pre_mv, kick_mv)
     - Kick 80 to 157 mV after the instant, 22 to 46 mV before it (schematic, sa_offset): over the
       plan's 50 mV, open
