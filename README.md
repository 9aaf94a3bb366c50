# Doltag

Doltag is a 16-word by 16-bit ternary CAM macro for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-40 to 125 C), designed at transistor level. A search compares a 16-bit key (each bit 0, 1 or
masked) with every stored word (each bit 0, 1 or don't-care) and gives one match flag per word
within 2.5 ns of the search edge at 200 MHz. At each power-up it calibrates its own matchline sense
strobe from two replica rows, so that it works on every die. The datasheet is doc/datasheet.md.

## 1. Design

The macro is built from NOR-type 16T cells, precharge-high matchlines with PMOS keepers, StrongARM
sense amplifiers against a bench reference, inverter-chain search-line, bit-line and word-line
drivers, a phase generator on kit standard cells, and a 4-bit current-starved delay line biased
from a bench current. A successive-approximation calibration in SystemVerilog, co-simulated in
ngspice through d_cosim with Icarus, sets the delay line's code from a full-match and a
one-bit-miss replica row. The matchline row is drawn (layout/tcam_row.py) and every deck simulates
its extraction. A real-number model (model/doltag_model.sv) stands for the analog macro in the
logic's bench and in long sweeps.

## 2. Results

The figures below come from the timed sign-off run of commit b79998b (`bash .ci/run` in a fresh
clone with a copy of the shared documents beside it), except where a row names another run. In
that run the macro's 200 MHz runs at ss_hot and ff_hot stopped at their operating point (section
5 and doc/failures.md, simulator), so their rows were not measured there: the ss_hot figures come
from the same deck run by hand on the same commit's netlists (`ngspice` on the deck that `signoff
sim signoff/doltag.toml macro --corner ss_hot` writes); a run by hand at ff_hot had not ended when
this was written, so ff_hot's macro rows are not measured on this commit. The source is the **extraction** (the drawn row, extracted for capacitance, as each
of the 18 rows, with the other blocks on their hand-written netlists) unless the row says
**schematic** (the delay line alone), **model** (the real-number model against a transistor run) or
**logic** (Icarus, or the routed logic from the OpenROAD flow). "Worst" is over the seven corners
(tt at 1.2 V, 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 125 C; sf and fs at 1.2 V,
125 C). The specification's rows come first, then the project's own.

| row | limit | figure | met |
|---|---|---|---|
| function_tt, function: wrong flags | 0 | 0 at tt, ss_cold, ff_cold, sf, fs (sign-off run) and ss_hot (run by hand); ff_hot not measured on this commit | yes where measured; ff_hot open |
| cal_cycles | at most 40 | 14 at every corner run | yes |
| flag_delay (worst word and key, 10 fF on each MATCH pin) | at most 2.5 ns | 2.248 ns at ss_hot (1.436 to 2.248) | yes |
| margin_match | at least 120 mV | 269.7 mV at fs (269.7 to 286.9) | yes |
| margin_miss | at least 120 mV | 205.6 mV at ss_hot (205.6 to 1,027) | yes |
| droop: wrong flags with a 60 mV step at the strobe (10 fF on each MATCH pin) | 0 | 0 at ss_hot (last flag 2.474 ns, run by hand); ff_hot not measured on this commit | yes at ss_hot; ff_hot open |
| power, random keys at 200 MHz, tt | at most 1.5 mW | **2.439 mW**: transistors 1.405 (array 0.737, periphery 0.668) and logic 1.034 | **no** (pending) |
| sa_sigma, 30 samples at tt | at most 12 mV | 6.56 mV (mean -6.9 mV, ML held by its own keeper) | yes |
| mc_margin_match / mc_margin_miss, 10 samples at tt | at least 80 mV | 296.2 / 511.2 mV worst | yes |
| model_agreement (model) | at most 15 % | 2.47 % at ss_cold (1.61 to 2.47) | yes |
| logic_bench, logic_reset (logic, Icarus) | 0 | 0 failures (468 checks), 0 unknown outputs | yes |
| logic_setup / logic_hold (logic, routed, slow and fast, 5 % derate, 333 MHz) | at least 0 ns | 0.000 (a latch borrowing) / 0.120 ns | yes |
| logic_routed (logic) | 0 | 0 violations | yes |
| fast_333 (stretch): wrong flags at 333 MHz, ss_hot | 0 | 0 (miss margin 132.8 mV; PRE_N 97.7 ps before the far search lines, phase_overlap_333; earliest code 13) | yes |
| project rows cal_first_min / max | 2 / 11 | 3 (ff_cold) to 11 (ss_hot, at the limit) | yes |
| project rows cal_ok, phase_overlap (PRE_N against the search lines), sa_memory | 0 | 0 at every corner run | yes |
| project row write_margin | at least 100 ps | 176.9 ps at ff_cold | yes |
| project rows drift_function / drift_margin_miss, ss and ff | 0 / at least 80 mV | 0 / 81.8 mV (ss), 265.5 mV (ff) | yes |
| project rows logic_register_setup, logic_gating_setup (logic) | at least 0 ns | 0.0081 / 0.0080 ns (slow corner, 0.12 ns gating margin) | yes |
| project rows logic_routed_benches, logic_delay_record, logic_power_record (logic) | 0 / 10 % / 10 % | 0 failures / 0 % / 0 % | yes |
| project row model_first_code (model) | 0 codes | 0 at six corners, **1 at ss_hot** (model 10, transistors 11) | **no** (pending, three attempts in doc/records/) |
| project rows dly_tstep_min / max (schematic) | 55 / 70 ps | 55.80 ps (sf) / 69.35 ps (ss_cold), on the macro's strobe load | yes |
| project rows dly_t0 at ff_cold, dly_monotonic (schematic) | at most 250 ps, 1 | 227.2 ps, 1 | yes |
| drawn row: DRC, LVS, row bench (signoff/tcam_row.toml) | 0 / match / 0 wrong flags | 0 / match / 0 at all seven; SIGNOFF PASS | yes |
| planted faults sa_pair, dly_mirror, sar_side; ml_contact (tcam_row) | caught | sa_pair: 3 of 30 samples beyond the +-200 mV search, so sa_sigma has no value; dly_mirror: smallest step 33.2 ps at sf; sar_side: 31 failures; ml_contact: LVS | yes |

The power row is not met once the logic is counted (the next change takes it), and the model's
earliest code is one early at ss_hot. Both stay in signoff/pending. Several figures sit near their
limits on the delay line sized for the real strobe load: the earliest code at ss_hot is 11 (limit
11) and its final code 15, the drift margin at ss 81.8 mV (limit 80), the droop searches' last flag
2.474 ns (read at 2.5 ns) and the steps 0.65 ps inside 70 ps at ss_cold. The datasheet
(doc/datasheet.md) gives every figure at every corner.

## 3. Running it

The project needs ngspice with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, the
OpenROAD flow scripts under `$FLOW_HOME`, and the sign-off tool `signoff`. The main targets are
listed below.

| command | what it does |
|---|---|
| `make macro` | the whole macro at the typical corner on the drawn row's extraction (two ngspice runs, 200 and 333 MHz, about 35 and 25 minutes) |
| `make test` | what CI runs: the generated-file check, the project's tests, the logic's Icarus benches, the drawn row's own rule checks, then `signoff run` on every configuration in signoff/, one after the other, each also to its log in build/ci/ |
| `make sim BENCH=model CORNER=ss_hot` | one bench at one corner |
| `make logic-test` | the logic's Icarus benches, with the table of replica answers and with the model |
| `make flow` | tcam_ctrl through the kit's stock OpenROAD flow (about 2 minutes); `make flow-record` also rewrites flow/logic_power.txt |
| `make model-sweep` | the calibration over supply and temperature by the model, into doc/model_sweep.md (about 30 minutes on 6 cores) |
| `make layout`, `make layout-check`, `make layout-plot` | the drawn row's GDS (never committed), the project's LU.b and wide-metal spacing checks, and its PNG |
| `make plots DATA=build/signoff/doltag COMMIT=...` | the datasheet's plots from a whole sign-off run's records |
| `make tables` | the sizing sweeps (sizing/) |

CI is `.ci/run`, which installs what the tests use (requirements.txt, and make and git from
Debian's packages where missing), runs `make test` and prints signoff/pending. Its status is the
worst of the two configurations', and each configuration runs whatever the other gives. The plots need
matplotlib under `$PYTHON_EXE`.

## 4. Sign-off

The project needs the sign-off tool `signoff` (installed on this kind of machine; `signoff help`).
It runs the benches at the specification's corners and mismatch samples and holds each figure to
the specification (signoff/doltag.limits.toml and signoff/corners.toml, locked copies). Its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending), which names every row not yet met with its
figure.

## 5. Simulation cost

The decks run at reltol 2e-3, xtrtol 2 and a 70 ps maximum step (benches/rig.inc and each deck's
tran line), with KLU and trapezoidal integration, and the macro family's operating point goes
straight to gmin stepping (`.option noopiter`). A 140 ps cap did not thin the quiet half-cycles
and moved the miss margin by 12 mV against a reltol 1e-3 reference (doc/failures.md, simulation
cost), so the 70 ps cap stays. The macro deck runs 68 cycles (power-up and reset 3, calibration
allowance 15, writes 16, searches 32, a write and an idle cycle that must hold the flags), then 4
alternating searches where tclk is under 4 ns or the droop is set and 8 droop searches at ss_hot
and ff_hot at 200 MHz; the mismatch deck 20 with its four words preloaded; the drift bench's runs
18 and 13. Each deck prints its iteration count, and the macro family its time points and
transient time.

The cost of each bench in the timed sign-off run of commit b79998b is given below. Its 16 slots
shared the 8 cores (with the drawn row's configuration beside it for its first 4 minutes), so a
run's wall time is about twice what it takes alone; "transient" is the time ngspice reports for
its transient analysis. No quiet single-thread run of the final decks was made.

| bench | runs | wall minutes, summed over runs | longest run, wall minutes | transient, minutes |
|---|---|---|---|---|
| macro at 200 MHz, five corners | 5 | 366.5 | 77.0 (ff_cold) | 345.9 (67.7 to 72.7 a run, 10,031 to 12,254 time points) |
| macro at 200 MHz, ss_hot and ff_hot | 2 | 1.7 | stopped at the operating point | |
| macro at 333 MHz, ss_hot (fast_333) | 1 | about 42 | about 42 | 39.6 (7,883 time points) |
| mismatch, 10 samples at tt | 10 | 379.4 | 39.0 | 260.7 (about 3,130 time points each) |
| sa_offset, 30 samples at tt | 30 | 87.7 | 3.4 | |
| sa_cycle, seven corners | 7 | 50.1 | 8.1 | |
| drift, ss and ff (two ngspice runs each) | 2 | 46.4 | 23.6 | 37.6 |
| model, seven corners | 7 | 75.6 | 12.1 | |
| dly_line, seven corners | 7 | 13.9 | 2.2 | |
| flow (OpenROAD, and the Icarus benches on the routed netlist) | 1 | 8.4 | 8.4 | |
| drawn row (tcam_row.toml: DRC 24 s, LVS and extraction 3 s, row bench 195 s, fault 5 s) | 1 | 3.9 | 3.9 | |

CI's wall time for that run was 5,365 s (89.4 minutes: the doltag configuration 5,356 s, of
which the spec phase 4,893 s and the planted faults 462 s, with tcam_row.toml's 200 s beside it),
over the 75-minute target and without the two 200 MHz macro runs that stopped at their operating
point at ss_hot and ff_hot (about 70 minutes of one core each when they run). The run was red for
those two runs alone: every other row was measured, and only the pending rows failed. The Makefile
now runs the two configurations one after the other and doltag.toml on 12 slots, to lower the risk
of that stop. Timed whole in a fresh clone of commit 91150f9 (the circuits and decks of b79998b,
that Makefile), with an empty HOME, `.ci/run` passed in 6,699 s (111.7 minutes: tcam_row.toml
87 s, then doltag.toml 6,603 s, of which the spec phase 6,040 s and the planted faults 563 s); every
macro run, ff_hot's included, reached its end. That is over the 75-minute target and leaves no room
under the 120-minute limit for a change that adds simulation; the macro family is most of it, at
145 to 178 time points a cycle in the run of b79998b against about 115 in the landed design (the
cause was not isolated). The tables above keep the figures of the run of b79998b.

The cost of earlier runs is in doc/failures.md (simulation cost).

Feedback and start-up: the design has no linear feedback amplifier (the StrongARM latch and the
keeper regenerate by design) and no self-biased block (the delay line mirrors the bench's IBIAS),
so no stability or start-up check applies.

## 6. Repository

The folders hold the following.

| folder | contents |
|---|---|
| spice/ | one block a file (hand-written); tcam_array.sp and doltag.sp are generated by spice/gen_top.py |
| layout/ | tcam_row.py draws the matchline row (gdstk), rules_check.py measures LU.b and the wide-metal spacing, plot_row.py draws its PNG |
| rtl/, tb/ | tcam_ctrl.sv and its Icarus benches (rtl/build.sh) |
| model/ | doltag_model.sv, the real-number model |
| flow/ | the OpenROAD flow script, its constraints and the logic's power record |
| benches/ | plain ngspice decks (sa_offset.sp and sa_cycle.sp share sa_rig.inc; macro, mismatch and drift share rig.inc); stim.py writes their stimulus, expected flags and power-up states; macro_post.py measures; drift.py and model.py are command benches |
| sizing/ | gm/ID and delay-table sweeps and their tables |
| signoff/ | the locked specification, the configurations doltag.toml (the macro) and tcam_row.toml (the drawn row), pending |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md (design failures), crossings.md, model_sweep.md, the plot scripts and PNG plots |
| tests/ | the project's own tests (pytest), cases and planted faults |
