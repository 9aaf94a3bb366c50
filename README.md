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

Every figure below is from the **schematic** (ngspice, the kit's sg13_lv models, hand-written
netlists with estimated wire loads: no row is drawn or extracted yet, and the real-number model is
not built), from the sign-off run `signoff run signoff/doltag.toml` of commit 5a6e404 on
2026-12-25 (run by .ci/run in a fresh clone; the commits after it change documents, the pending
list and device comments only). The specification's limits are in the lock
(signoff/doltag.limits.toml); "worst" is over the seven corners (tt; ss and ff at -40 and 125 C
at 1.08 and 1.32 V; sf and fs at 1.2 V, 125 C).

| row | limit | figure | met |
|---|---|---|---|
| function_tt: wrong flags, tt | 0 | 0 | yes |
| function: wrong flags, every corner | 0 | 0 at all seven | yes |
| cal_cycles | at most 40 | 14 at all seven | yes |
| flag_delay (worst word and key) | at most 2.5 ns | 1.29 ns at ss_hot; worst 1.32 ns at ss_cold | yes |
| margin_match, at the strobe | at least 120 mV | 310 mV worst (fs) | yes |
| margin_miss, at the strobe | at least 120 mV | **114.9 mV at ss_hot** (199 mV or more elsewhere) | no (pending) |
| droop: wrong flags with a 60 mV step at the strobe | 0 | 0 at ss_hot and ff_hot | yes |
| power, random keys at 200 MHz, tt | at most 1.5 mW | 0.99 mW (transistors; the logic in d_cosim draws none) | yes |
| sa_sigma, 30 samples at tt | at most 12 mV | 8.5 mV | yes |
| mc_margin_match, 10 samples at tt | at least 80 mV | 333.9 mV worst (333.9 to 336.9) | yes |
| mc_margin_miss, 10 samples at tt | at least 80 mV | 376.0 mV worst (376.0 to 414.3) | yes |
| model_agreement | within 15 % | not measured: no model | no (pending) |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | yes |
| logic_bench, logic_setup, logic_hold, logic_routed | | not measured: no model bench, no flow | no (pending) |
| stretch fast_333: wrong flags at 333 MHz, ss_hot | 0 | 18 (the amplifier's reset does not finish in 1.5 ns: doc/failures.md) | printed only |
| project row phase_overlap | at most 0 ps | 0 ps at all seven (gap 75 to 180 ps) | yes |
| project row cal_ok (CAL_ERR) | 0 | 0 at all seven | yes |
| project rows dly_tstep_min / max | 55 / 70 ps | 55.2 ps (ss_hot) / **70.3 ps (ss_cold)** | min yes, max no (pending) |
| project row dly_t0, ff_cold | at most 250 ps | 238 ps | yes |
| project row dly_monotonic | 1 | 1 at all seven | yes |

Context (printed, not judged): margin at the fixed mid-code 8 before calibration, match 318 to
346 mV, miss 379 to 1,018 mV. The match margins include a bump of 60 to 90 mV that the amplifiers'
strobe edge couples onto every matchline at the instant the margin is read. The strobe code that
the calibration settles on is 3 at every corner: the miss replica already resolves at code 1, the
earliest code the SAR tries, everywhere, so the search adds only its two guard codes. The delay
line's t0 is too long for the calibration to adapt (doc/failures.md, signoff/pending: cal_range).


Three search cycles of the macro at tt and at ss_hot, 200 MHz (schematic, the same sign-off run;
made by doc/plot_macro.py):

![macro at tt](doc/macro_tt.png)
![macro at ss_hot](doc/macro_ss_hot.png)

### Sign-off runs and simulation cost

One macro run (69 cycles: power-up and reset 3, calibration allowance 16, writes 16, searches 32,
flag hold 2; 8 more droop searches at ss_hot and ff_hot) on one ngspice thread took 44 minutes at
tt and 46 minutes at ss_hot in the sign-off run of commit 5a6e404, with eight such runs and the
other benches sharing eight cores (about 6,300 PSP transistors, 40 to 65 ms a Newton iteration
here, about 38 s a cycle). The macro and mismatch decks run at reltol 2e-3 and with KLU, and the
sign-off runs every deck with KLU; trapezoidal integration. CI's wall time for that run (.ci/run
in a fresh clone, whole): 4,881 s (81 minutes), against the plan's target of 45 and its bound of 90; the mismatch samples and the 333 MHz run follow the seven corner runs. The benches' `minutes` in signoff/doltag.toml are set from
these runs with room: 110 for the macro deck, 60 for the mismatch deck, 10 for the block decks.

Feedback and start-up: the design has no linear feedback amplifier (the StrongARM latch and the
keeper regenerate by design) and no self-biased block (the delay line mirrors the bench's IBIAS),
so no stability or start-up check applies.

## Running it

On a fresh machine of this project's kind (ngspice with d_cosim, Icarus, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`):

    make macro     # the main job: the whole macro at the typical corner (two ngspice runs,
                   # 200 and 333 MHz, about 45 minutes)
    make test      # what CI runs: generated-file check, the project's tests, the logic's
                   # Icarus benches, then `signoff run` on every configuration in signoff/

`make sim BENCH=sa_offset CORNER=ss_hot` runs one bench at one corner; `make tables` re-runs the
sizing sweeps (sizing/). CI is `.ci/run`, which installs what the tests use (requirements.txt, and
make and git from Debian's packages where missing), runs `make test` and prints signoff/pending.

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
