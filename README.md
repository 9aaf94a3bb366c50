# Doltag

Doltag is a 16-word by 16-bit ternary CAM macro for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-40 to 125 C), designed at transistor level. A search compares a 16-bit key (each bit 0, 1 or
masked) with every stored word (each bit 0, 1 or don't-care) and gives one match flag per word
within 2.5 ns of the search edge at 200 MHz. At each power-up it calibrates its own matchline sense
strobe from two replica rows, so that it works on every die.

It is built from NOR-type 16T cells, precharge-high matchlines with PMOS keepers, StrongARM sense
amplifiers against a bench reference, inverter-chain search-line, bit-line and word-line drivers,
a phase generator on kit standard cells, and a 4-bit delay line biased from a bench current whose
code a successive-approximation calibration (SystemVerilog, co-simulated in ngspice through
d_cosim with Icarus) sets from a full-match and a one-bit-miss replica row.

## Block diagram

```
 KEY KMASK WD WX WADDR WE SE RST_N          CLK (through the bench's series R)
        |                                     |
 +------v--------------------------+   +------v---------------------------+
 | tcam_ctrl (rtl/, d_cosim; regs  |   | phase_gen (kit stdcells):        |
 | on CLK fall, decoder, SAR cal)  |   | PRE_N, SEN, WEN, DLI = CLK & SRCH|
 +--+-----+------+------+----^-----+   +--+-------+-------+--------+------+
    |SLI/ |DA/DB |ROWSEL|CODE|MISS_R,MATCH_R    |       |        | DLI
 +--v---+ +v-----+ +----v-+  |                   |       |   +----v-------------+
 |sl_drv| |bl_drv| |wl_drv|  |     SRCH, WR      |       |   | dly_line 4-bit   |
 | x16  | | x16  | | x18  |  +-------------------+       |   | (IBIAS, bench)   |
 +--+---+ +--+---+ +--+---+                              |   +----+-------------+
    |SL/SLB  |BL     |WL                     PRE_N, SEN --+        | SAE (2 x buf_16)
 +--v--------v-------v----------------------------------------+   |
 | tcam_array: 16 x tcam_row, drawn (16 tcam_cell, ml_pre, sa)  |<--+
 |   row 16: match replica against VREF_HI -> MATCH_R          |
 |   row 17: one-bit-miss replica against VREF_LO -> MISS_R   |-> MATCH[15:0]
 +-------------------------------------------------------------+
   VREF, VREF_HI, VREF_LO: bench sources, kit MIM decoupling on chip
```

## Results

Every figure below comes from the sign-off runs `signoff run signoff/doltag.toml` and `signoff run
signoff/tcam_row.toml` of commit 7802227, made by .ci/run in a fresh clone on 2026-12-25. Its
source is the **extraction**: every deck simulates the drawn matchline row (layout/tcam_row.py,
extracted for capacitance by the sign-off) as each of the 18 rows, with the rest of the macro on
its hand-written netlists (drivers, delay line, phase generator, references); the dly_line rows
alone are **schematic** (the delay line is not drawn). The sign-off's own table
(build/signoff/doltag/spec/table.md) labels these rows "on the schematic"; its notes list the
blocks simulated from their netlists, with no layout extracted, and tcam_row is not among them. The
real-number model is not built, so no figure comes from it. The limits are the specification's
(signoff/doltag.limits.toml); "worst" is over the seven corners (tt at 1.2 V, 27 C; ss at 1.08 V
and ff at 1.32 V, each at -40 and 125 C; sf and fs at 1.2 V, 125 C). Margins are read at the
sampling instant, where SAE at the amplifiers crosses the tail NMOS's threshold (225 to 496 mV over
the corners).

| row | limit | figure | met |
|---|---|---|---|
| function_tt: wrong flags, tt | 0 | 0 | yes |
| function: wrong flags, every corner | 0 | 0 at all seven | yes |
| cal_cycles | at most 40 | 14 at all seven | yes |
| flag_delay (worst word and key) | at most 2.5 ns | 2.310 ns at ss_cold (1.441 at ff_cold to 2.310) | yes |
| margin_match | at least 120 mV | 266.1 mV at ff_hot (266.1 to 282.9) | yes |
| margin_miss | at least 120 mV | 199.4 mV at ss_hot (199.4 to 1,030) | yes |
| droop: wrong flags with a 60 mV step at the strobe | 0 | 0 at ss_hot and ff_hot (the last flag 2.44 ns after the edge at ss_hot) | yes |
| power, random keys at 200 MHz, tt | at most 1.5 mW | 1.360 mW (transistors; the logic in d_cosim draws none) | yes |
| sa_sigma, 30 samples at tt | at most 12 mV | 6.14 mV | yes |
| mc_margin_match, 10 samples at tt | at least 80 mV | 293.3 mV worst (293.3 to 297.2) | yes |
| mc_margin_miss, 10 samples at tt | at least 80 mV | 642.3 mV worst (642.3 to 763.3) | yes |
| fast_333 (stretch): wrong flags at 333 MHz, ss_hot | 0 | 0 | yes |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | yes |
| model_agreement, logic_bench, logic_setup, logic_hold, logic_routed | | not measured: no model, no model bench, no flow | no (pending) |
| project row cal_first_min / cal_first_max | 2 / 11 | 2 (ff_cold) to 9 (ss_hot) | yes |
| project row cal_ok (CAL_ERR) | 0 | 0 at all seven | yes |
| project row phase_overlap | at most 0 ps | 0 ps at all seven (gap 78 to 191 ps) | yes |
| project row write_margin | at least 100 ps | 178.0 ps at ff_cold (178.0 to 367.9) | yes |
| project row sa_memory (333 MHz strobe of the macro) | 0 | 0 at all seven | yes |
| project rows drift_function / drift_margin_miss, ss and ff | 0 / at least 80 mV | 0 / 211.5 mV (ss), 304.1 mV (ff) | yes |
| project rows dly_tstep_min / max (schematic) | 55 / 70 ps | 55.15 ps (ss_hot) / **70.28 ps (ss_cold)** | min yes, max no (pending) |
| project row dly_t0, ff_cold (schematic) | at most 250 ps | 237.9 ps | yes |
| project row dly_monotonic (schematic) | 1 | 1 at all seven | yes |
| drawn row: DRC, LVS, row bench (signoff/tcam_row.toml) | 0 / match / 0 wrong flags | 0 / match, 287 devices / 0 at all seven | yes (SIGNOFF PASS) |
| row_area (printed) | | 765.2 um2 (169.67 x 4.51 um) | |

Context (printed, not judged), same run: the calibration's earliest resolving code (cal_first) is
2 at ff_cold, 3 at ff_hot, 5 at tt and fs, 6 at sf, 7 at ss_cold and 9 at ss_hot; the final code
is cal_first + 10 guard codes, no later than 13 (or cal_first + 4 where that is later): 12 at
ff_cold and 13 elsewhere. The
margins at the fixed mid-code 8 before calibration: match 305 to 316 mV, miss -141 mV (ss_hot, where
code 8 is before the replica resolves) to 826 mV. The strobe's kick, the largest move of a matching
ML after the sampling instant while SAE is high, is 185 to 284 mV (sa_offset on the extraction at
tt: 24.6 mV before the instant, 147.7 mV after it; the plan asked for about 50 mV, open). The
amplifier on the extraction decides in 432 ps at tt and 697 ps at ss_hot (SAE 50 % to the flag,
sa_offset) and has a -12.0 mV systematic offset at tt (-10.4 to -19.3 mV over the corners). At
333 MHz (ss_hot, the stretch point) the flags are all right and the miss margin is 105.9 mV (no
row judges the margins there).

Three search cycles of the macro at tt and at ss_hot, 200 MHz (extraction, the same sign-off run;
made by doc/plot_macro.py):

![macro at tt](doc/macro_tt.png)
![macro at ss_hot](doc/macro_ss_hot.png)

The drawn row (made by layout/plot_row.py from build/layout/tcam_row.gds):

![drawn row](doc/tcam_row_layout.png)

### Sign-off runs and simulation cost

Simulator settings. With XSPICE in a deck ngspice lowers trtol to 1 unless `.option xtrtol` is
set, and the tran line's step caps every step. The reference is the first build's setting
(reltol 2e-3, trtol 1 through XSPICE, 50 ps cap), which agreed with reltol 1e-3 within 2 mV and
3 ps on every figure at ss_hot. The decks now run at reltol 2e-3, xtrtol 2 and a 70 ps cap
(benches/rig.inc and each deck's tran line), KLU and trapezoidal integration. Measured on whole
macro runs, each on one thread:

| settings | corner | judged figures against the reference | time points | minutes |
|---|---|---|---|---|
| reltol 2e-3, trtol 1, 50 ps (reference) | tt | | 12,236 | 40 |
| reltol 2e-3, xtrtol 2, 70 ps (adopted) | tt | every judged figure within 1 mV and 0.3 ps; the mid-code miss margin (context, read on a line falling 1.8 mV/ps) 7.2 mV | 9,062 | 28 |
| reltol 2e-3, xtrtol 2, 70 ps (adopted) | ss_hot | margin_miss -3.2 mV, flag delay +5 ps | | 22 |
| reltol 2e-3, xtrtol 3 | ss_hot | margin_miss +6.2 mV (across its limit then) | | 22 |
| reltol 2e-3, xtrtol 7, 100 ps | ss_hot / tt | margin_match -15 mV, margin_miss +9.5 mV, flag delay +24 ps / stopped with 'timestep too small' at 250.8 ns | | 17 |
| reltol 2e-3, trtol 1, 200 ps | ss_hot | stopped with 'timestep too small' at 1.26 ns (the supply ramp) | | |

The tt rows are runs of commit fe736ba (schematic, before the drawn row); the ss_hot rows are
runs of the first build's design (schematic). The 'timestep too small' stops were met only with settings not
adopted; they are avoided, not cured at their cause, which was not found. The adopted settings
keep every judged figure within 5 mV and 10 ps of the reference at tt and ss_hot.

Decks and their cycles. The macro deck runs 73 cycles (power-up and reset 3, calibration
allowance 16, writes 16, searches 36: 16 designed keys, 4 that alternately match a word and miss
it in all 16 bits, 16 fixed-seed random keys; a write and an idle cycle that must hold the flags)
and 8 droop searches at ss_hot and ff_hot only; the mismatch deck 25 (reset 3, calibration 16,
writes 4, searches 2); each of the drift bench's two runs 17.

Cost, from the sign-off run of commit 7802227 (.ci/run in a fresh clone, 8 cores; each run on one
ngspice thread, so a run's time is its CPU time, measured from its run folder):

| bench | runs | CPU minutes | longest run, minutes |
|---|---|---|---|
| macro, seven corners at 200 MHz | 7 | 243.2 | 38.9 (ff_hot, with the droop searches); 34.8 at ss_hot |
| macro at ss_hot, 333 MHz (fast_333) | 1 | 25.2 | 25.2 (it ran alone at the end) |
| mismatch, 10 samples at tt | 10 | 107.2 | 10.9 |
| sa_offset, seven corners and 30 samples | 37 | 101.9 | 3.0 |
| drift, ss and ff (two ngspice runs each) | 2 | 30.3 | 15.9 |
| dly_line, seven corners | 7 | 2.3 | 0.3 |
| planted fault sa_pair (sa_offset, 30 samples) | 30 | 87 | 3.3 |
| tcam_row.toml: row bench, seven corners; DRC, LVS, extraction | 7 | 1.4 | 0.2 |

CI's wall time for that run (.ci/run, whole, in a fresh clone with a copy of the shared documents
beside it): 5,314 s for `make test` and 88.6 minutes in all (597 CPU minutes), against the target
of 45 minutes and within the 120 that a run may take; the run of commit f79a38e took 88 minutes.
The target is missed because eight macro runs of 34 to 39 minutes each share eight cores, and the
333 MHz run starts only after them and the mismatch samples, so it runs alone for 25 minutes. A
macro run at ss_hot took 34.8 minutes with eight runs sharing the cores, and 31.4 minutes on one
thread with one other run beside it (the run with the code override at 13, doc/failures.md),
against the 25-minute target; the adopted settings took 22 minutes at ss_hot on the first build's
design. The benches' `minutes` in signoff/doltag.toml are set from these runs with room.

Feedback and start-up: the design has no linear feedback amplifier (the StrongARM latch and the
keeper regenerate by design) and no self-biased block (the delay line mirrors the bench's IBIAS),
so no stability or start-up check applies.

## Running it

On a fresh machine of this project's kind (ngspice with d_cosim, Icarus, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`):

    make macro     # the main job: the whole macro at the typical corner, on the drawn row's
                   # extraction (two ngspice runs, 200 and 333 MHz, about 30 minutes each)
    make test      # what CI runs: generated-file check, the project's tests, the logic's
                   # Icarus benches, the drawn row's own rule checks, then `signoff run` on
                   # every configuration in signoff/

`make sim BENCH=drift CORNER=ss_hot` runs one bench at one corner (the corner gives the drift
bench its process); `make layout` draws the row into build/layout/tcam_row.gds (never committed),
`make layout-check` runs the project's own LU.b and wide-metal spacing checks on it and
`make layout-plot` redraws doc/tcam_row_layout.png; `signoff run signoff/tcam_row.toml` runs the
kit's DRC, LVS, the extraction and the row bench. `make logic-test` runs the logic's Icarus
benches, `make tables` re-runs the sizing sweeps (sizing/). CI is `.ci/run`, which installs what
the tests use (requirements.txt, and make and git from Debian's packages where missing), runs
`make test` and prints signoff/pending. The plots need matplotlib under `$PYTHON_EXE`.

### Sign-off

The project needs the sign-off tool `signoff` (installed on this kind of machine; `signoff help`).
It runs the benches at the specification's corners and mismatch samples and holds each figure to
the specification (signoff/doltag.limits.toml and signoff/corners.toml, locked copies). Its last
line is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending), which names every row not yet met with its
figure, and every part not yet built.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file (hand-written); tcam_array.sp and doltag.sp are generated by spice/gen_top.py |
| layout/ | tcam_row.py draws the matchline row (gdstk), rules_check.py measures LU.b and the wide-metal spacing, plot_row.py draws its PNG |
| rtl/, tb/ | tcam_ctrl.sv and its Icarus benches (rtl/build.sh) |
| benches/ | plain ngspice decks; stim.py writes their stimulus and expected flags; macro_post.py measures; drift.py is the drift bench |
| sizing/ | gm/ID and delay-table sweeps and their tables |
| signoff/ | the locked specification, the configurations doltag.toml (the macro) and tcam_row.toml (the drawn row), pending |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md (design failures), crossings.md, plot_macro.py and the PNG plots |
| tests/ | the project's own tests (pytest), cases and planted faults |
