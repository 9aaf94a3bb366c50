# Doltag: 16 x 16 ternary CAM macro, IHP SG13G2

## 1. Description

Doltag is a 16-word by 16-bit ternary content-addressable memory on IHP SG13G2 sg13_lv devices,
for 1.08 to 1.32 V and -40 to 125 C. A search compares a 16-bit key, each bit 0, 1 or masked, with
every stored word, each bit 0, 1 or don't-care, and sets one match flag per word within 2.5 ns of
the search edge at a 200 MHz clock. At each power-up the macro calibrates its own matchline sense
strobe from two replica rows, so that the strobe follows the die's process, supply and
temperature.

Each word is a row of NOR-type 16T cells on a matchline (ML) that is precharged high and held by a
PMOS keeper. A stored bit that differs from an unmasked key bit opens a two-transistor stack and
discharges its ML. A StrongARM latch compares each ML with a reference at the strobe, and an SR
latch holds the flag. The strobe comes from a 4-bit current-starved delay line whose code a
successive-approximation (SAR) search in the control logic sets from a full-match and a
one-bit-miss replica row.

The block diagram shows the logic, the drivers, the strobe path and the array.

```
 KEY KMASK WD WX WADDR WE SE RST_N          CLK
        |                                     |
 +------v--------------------------+   +------v---------------------------+
 | tcam_ctrl: registers on CLK     |   | phase_gen (kit standard cells):  |
 | fall, row decoder, SAR          |   | PRE_N, SEN, WEN, DLI = CLK & SRCH|
 +--+-----+------+------+----^-----+   +--+-------+-------+--------+------+
    |SLI/ |DA/DB |ROWSEL|CODE|MISS_R, MATCH_R    |       |        | DLI
 +--v---+ +v-----+ +----v-+  |                   |       |   +----v-------------+
 |sl_drv| |bl_drv| |wl_drv|  |     SRCH, WR      |       |   | dly_line, 4 bits |
 | x16  | | x16  | | x18  |  +-------------------+       |   | IBIAS            |
 +--+---+ +--+---+ +--+---+                              |   +----+-------------+
    |SL/SLB  |BL     |WL                     PRE_N, SEN --+        | SAE (2 x buf_16)
 +--v--------v-------v----------------------------------------+   |
 | 16 word rows (tcam_row: 16 tcam_cell, ml_pre, sa)           |<--+
 | row 16: match replica against VREF_HI        -> MATCH_R     |
 | row 17: one-bit-miss replica against VREF_LO -> MISS_R      |-> MATCH[15:0]
 +-------------------------------------------------------------+
```

## 2. Pins

The macro's pins are listed below. The three references and the bias current come from the
system as analog inputs.

| pin | direction | function |
|---|---|---|
| CLK | in | clock; the rising edge is the search edge, inputs are registered on the falling edge |
| RST_N | in | reset, active low, asynchronous assertion; its release starts the calibration |
| SE | in | search in the next cycle |
| WE | in | write in the next cycle (a cycle with SE and WE writes) |
| KEY[15:0] | in | search key |
| KMASK[15:0] | in | 1 masks the key bit, which then matches any stored value |
| WD[15:0] | in | write data |
| WX[15:0] | in | 1 stores a don't-care bit |
| WADDR[3:0] | in | written word |
| OVR_EN | in | test input, tied low in use: 1 at reset release loads CODE from OVR_CODE |
| OVR_CODE[3:0] | in | test input: the strobe code loaded when OVR_EN is 1 |
| MATCH[15:0] | out | 1 when the word matches; valid within the flag delay, held until the next search's strobe |
| CAL_DONE | out | calibration finished, also after a failure |
| CAL_ERR | out | calibration failed; the strobe code is then 15, the latest (with OVR_EN, CODE keeps OVR_CODE) |
| VREF | analog in | reference of the word rows, VDD - 0.25 V; 32 pF of MIM decoupling on chip |
| VREF_HI | analog in | reference of the match replica, VREF + 0.145 V; 2 pF on chip |
| VREF_LO | analog in | reference of the one-bit-miss replica, VREF - 0.2 V; 2 pF on chip |
| IBIAS | analog in | delay-line bias, 10 uA into the macro |
| VPWR, VSS | supply | 1.08 to 1.32 V; 20 pF of MIM decoupling on chip |

The flag delay and the droop figures in section 6 are for 10 fF on each MATCH pin, the load of
the macro decks. Each MATCH pin is its amplifier's flag node, with no buffer between, so a heavier
load delays the flags.

Each reference is defined as an offset below the supply's set value. It must follow slow changes
of the supply (drift) through its decoupling, but not a fast droop at the strobe.

## 3. Operation

### 3.1 Search

SE, KEY and KMASK are registered at the CLK falling edge before the search. At the rising edge the
phase generator ends the precharge (PRE_N rises) and then gates the key onto the search lines
(SEN = CLK and PRE_N, so the search lines never overlap the precharge). The same edge enters the
delay line, and the strobe SAE reaches the 16 row amplifiers and the two replica amplifiers
t0 + CODE x tstep later through two sg13g2_buf_16 in parallel. Each amplifier sets its flag on the
comparison of its ML with the reference. SEN ends once the strobe has been latched, and PRE_N falls
only when CLK is low and SEN has fallen. The search-line drivers hold their column levels while SEN
is high, so the next key cannot reach the array during a late decision at 333 MHz.

### 3.2 Write

WE, WD, WX and WADDR are registered at the falling edge. WEN is a self-timed pulse of about 1 ns
from the rising edge; the addressed word line and the bit lines are driven only while it is high,
and the bit lines return high when it ends. No strobe fires in a write or idle cycle, so the flags
hold.

### 3.3 Timing diagram

The diagram shows a search and a write at the typical corner (tt, 1.2 V, 27 C) with the
calibrated code 13. Times are from the CLK rising edge, from the model bench's block decks at tt.

```
            0 ns     0.5       1.0       1.5       2.0       2.5       3.0       5.0
CLK       __/''''''''''''''''''''''''''''''''''''''''''''''''\__________________/''
SE, KEY   ==X registered at the previous fall ================X next cycle's inputs
PRE_N     __/'''''''''''''''''''''''''''''''''''''''''''''''''''''\______________/'
SEN       ________/''''''''''''''''''''''''''''''''''''\____________________________
SL (far)  __________/''''''''''''''''''''''''''''''''''''\__________________________
ML, miss  ''''''''''''\_________________________________________/''''''''''''''''''
SAE       ____________________________/''''''''''''''''''''''''''\_________________
MATCH     ==================================X new flags, held to the next strobe ==
                     0.68             1.29     1.64

CLK       __/''''''''''''''''''''''''''''''''''''''''''''''''\__________________/''
WEN       ____/'''''''''''''''''''''''\_____________________________________________
WL, BL    ____X written word and data X_____________________________________________
```

| event after the rising edge, tt | time |
|---|---|
| delay line input (DLI) | 0.12 ns |
| far cell's one-bit miss starts to discharge its ML (t_sl) | 0.68 ns |
| strobe at the amplifiers, code 13 | 1.29 ns |
| flag, one-bit miss (falling) | 1.64 ns |
| flag, match (rising) | 1.56 ns |

These figures come from benches/model.py at tt (block decks and the transistor path, extraction,
code 13; sign-off run of commit b79998b). The
plot shows three search cycles of the whole macro at tt (extraction, the sign-off run named in
section 6; doc/plot_macro.py).

![macro at tt](macro_tt.png)

## 4. Calibration

After RST_N rises, the logic writes row 16 with KCAL = 0xA5C3 and row 17 with KCAL with bit 0, the
cell farthest from the amplifier, inverted. It then searches KCAL. Four SAR trials, two cycles
each, find the earliest code e at which the one-bit-miss replica, against VREF_LO, reads miss. The
final code is e + 10, no later than 13 unless e + 4 is later, and never past 15. The ten guard
codes cover a die calibrated at -40 C and 1.32 V that searches at 125 C and 1.08 V with its code
held. The cap at 13 keeps the flags within 2.5 ns in the droop searches at ss_hot, where e is 9.

A confirming search at the final code needs the match replica, against VREF_HI, to read match and
the miss replica to read miss. A miss replica that still reads match raises the code by one and
confirms again, at most twice. Any failure sets CAL_ERR and CODE = 15. CAL_DONE rises 15 falling
edges after RST_N rises, 14 rising edges as the macro deck counts them (at most 19 with two
retries; the limit is 40). SE and WE are ignored until CAL_DONE.

The codes found over the seven corners are shown in the table below (extraction, sign-off run of
commit b79998b; ss_hot from the same deck run by hand on that commit, ff_hot's macro run not made;
the model and the model bench's transistor path of the miss replica at the same corners).

| corner | earliest code e (macro) | final code (macro) | e (transistor path) | e (model) | final code (model) |
|---|---|---|---|---|---|
| tt | 6 | 13 | 6 | 6 | 13 |
| ss_cold | 9 | 13 | 8 | 8 | 13 |
| ss_hot | 11 | 15 | 11 | 10 | 14 |
| ff_cold | 3 | 13 | 3 | 3 | 13 |
| ff_hot | not run | not run | 4 | 4 | 13 |
| sf | 8 | 13 | 8 | 8 | 13 |
| fs | 6 | 13 | 6 | 6 | 13 |

With the delay line sized for the real strobe load, the strobe at a given code comes one to two
codes earlier than before at the slow corners, so e at ss_hot sits at the project's limit of 11
and the final code there is e + 4 = 15, with no code left for a retry.

## 5. Code override

OVR_EN and OVR_CODE are sampled on the first falling edge after reset release. With OVR_EN high
the SAR trials are skipped: CODE = OVR_CODE, one confirming search follows without retry, and
CAL_DONE rises after 7 falling edges. CODE keeps OVR_CODE whatever that search reads, and CAL_ERR
reports a failed confirmation. The input serves the drift bench, which carries a code from one
supply and temperature to another.

## 6. Electrical characteristics

The table below holds every figure of the sign-off at every corner with its limit and verdict
(printed by doc/corner_table.py from the sign-off run named under it). The corners are tt (1.2 V,
27 C), ss at 1.08 V and ff at 1.32 V, each at -40 and 125 C, and sf and fs at 1.2 V and 125 C.
Margins are read at the sampling instant, where SAE at the amplifiers crosses the threshold of the
amplifier's tail NMOS (225 to 496 mV over the corners), before the amplifier's own kick. Source
"extraction" is the whole macro on transistors with the drawn row's extraction (capacitance only)
as each of the 18 rows and the other blocks on their hand-written netlists; "schematic" is the
hand-written netlist alone.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs | other points | source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | at most 0 | flags | 0 pass |  |  |  |  |  |  |  | extraction |
| function | at most 0 | flags | 0 pass | 0 pass | 0 pass * | 0 pass | not run | 0 pass | 0 pass |  | extraction |
| cal_cycles | at most 40 | cycles | 14 pass | 14 pass | 14 pass * | 14 pass | not run | 14 pass | 14 pass |  | extraction |
| flag_delay | at most 2.5 | ns | 1.648 pass | 2.217 pass | 2.248 pass * | 1.436 pass | not run | 1.612 pass | 1.731 pass |  | extraction |
| margin_match | at least 120 | mV | 277.8 pass | 286.9 pass | 282 pass * | 278.1 pass | not run | 274 pass | 269.7 pass |  | extraction |
| margin_miss | at least 120 | mV | 610.2 pass | 261.1 pass | 205.6 pass * | 1,027 pass | not run | 350.8 pass | 576.5 pass |  | extraction |
| droop | at most 0 | flags |  |  | 0 pass * |  | not run |  |  |  | extraction |
| phase_overlap | at most 0 | ps | 0 pass | 0 pass | 0 pass * | 0 pass | not run | 0 pass | 0 pass |  | extraction |
| cal_ok | at most 0 | flag | 0 pass | 0 pass | 0 pass * | 0 pass | not run | 0 pass | 0 pass |  | extraction |
| cal_first_min | at least 2 | code | 6 pass | 9 pass | 11 pass * | 3 pass | not run | 8 pass | 6 pass |  | extraction |
| cal_first_max | at most 11 | code | 6 pass | 9 pass | 11 pass * | 3 pass | not run | 8 pass | 6 pass |  | extraction |
| write_margin | at least 100 | ps | 248.1 pass | 223.6 pass | 362.7 pass * | 176.9 pass | not run | 292.7 pass | 302.4 pass |  | extraction |
| mid_margin_match (stretch) | printed | mV | 314.8 | 312.4 | 303.4 * | 318.5 | not run | 308.7 | 307.7 |  | extraction |
| mid_margin_miss (stretch) | printed | mV | 231.7 | -119.1 | -268.8 * | 702.9 | not run | -43.3 | 197.2 |  | extraction |
| kick (stretch) | printed | mV | 238.6 | 187.9 | 205.6 * | 274.6 | not run | 239.1 | 252.6 |  | extraction |
| droop_last_flag (stretch) | printed | ns |  |  | 2.474 * |  | not run |  |  |  | extraction |
| cal_code (stretch) | printed | code | 13 | 13 | 15 * | 13 | not run | 13 | 13 |  | extraction |
| power | at most 1.5 | mW | 2.439 FAIL |  |  |  |  |  |  |  | extraction |
| sa_sigma | at most 12 | mV |  |  |  |  |  |  |  | tt, sigma of 30 samples: 6.564 pass | extraction |
| mc_margin_match | at least 80 | mV |  |  |  |  |  |  |  | 10 values, 296.2 to 298.4; worst 296.2 pass | extraction |
| mc_margin_miss | at least 80 | mV |  |  |  |  |  |  |  | 10 values, 511.2 to 640.6; worst 511.2 pass | extraction |
| model_agreement | at most 15 | % | 2.264 pass | 2.465 pass | 1.694 pass | 1.606 pass | 1.941 pass | 1.871 pass | 2.13 pass |  | model against extraction |
| logic_bench | at most 0 | failures | 0 pass |  |  |  |  |  |  |  | model (Icarus) |
| logic_reset | at most 0 | outputs | 0 pass |  |  |  |  |  |  |  | model (Icarus) |
| logic_setup | at least 0 | ns | 0 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| logic_hold | at least 0 | ns | 0.1198 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| logic_routed | at most 0 | violations | 0 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| fast_333 (stretch) | at most 0 | flags |  |  |  |  |  |  |  | ss_hot tclk=3e-09: 0 pass | extraction |
| row_area (stretch) | printed | um2 |  |  |  |  |  |  |  | the bounding box of tcam_row: 765.2 | layout |
| phase_overlap_333 (stretch) | printed | ps |  |  |  |  |  |  |  | ss_hot tclk=3e-09: 97.69 | extraction |
| sa_memory | at most 0 | trials | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass | 0 pass |  | extraction |
| drift_function | at most 0 | flags |  |  | 0 pass |  | 0 pass |  |  |  | extraction |
| drift_margin_miss | at least 80 | mV |  |  | 81.82 pass |  | 265.5 pass |  |  |  | extraction |
| dly_tstep_min | at least 55 | ps | 61.1 pass | 66.5 pass | 57.95 pass | 62.5 pass | 61.2 pass | 55.8 pass | 63 pass |  | schematic |
| dly_tstep_max | at most 70 | ps | 63.92 pass | 69.35 pass | 62.12 pass | 65.1 pass | 62.45 pass | 59.15 pass | 65.64 pass |  | schematic |
| dly_t0 | at most 250 | ps |  |  |  | 227.2 pass |  |  |  |  | schematic |
| dly_monotonic | at least 1 | flag | 1 pass | 1 pass | 1 pass | 1 pass | 1 pass | 1 pass | 1 pass |  | schematic |
| model_first_code | at most 0 | codes | 0 pass | 0 pass | 1 FAIL | 0 pass | 0 pass | 0 pass | 0 pass |  | model against extraction |
| logic_power_record | at most 10 | % | 0 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| logic_register_setup | at least 0 | ns | 0.0081 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| logic_gating_setup | at least 0 | ns | 0.008 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| logic_routed_benches | at most 0 | failures | 0 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |
| logic_delay_record | at most 10 | % | 0 pass |  |  |  |  |  |  |  | routed logic (OpenROAD) |

Sign-off run of commit b79998b (`signoff run signoff/doltag.toml`, whole, printed by
doc/corner_table.py, with the macro's rows added from each run's own figures, because the sign-off
writes no value for a row whose runs did not all end). In that run the 200 MHz macro runs at ss_hot
and ff_hot stopped at their operating point (doc/failures.md, simulator): the cells marked * come
from the same deck run by hand on the same netlists, and ff_hot's were not measured on this commit (a run by hand had not ended when this was written).

The power row counts the routed logic's 1.034 mW beside the transistors' 1.405 mW (section 9);
it is not met. model_first_code, the project's row on the model's earliest code, is one code off at
ss_hot, with three attempts recorded in doc/records/. Rows marked "stretch" or "printed" gate
nothing.

## 7. Real-number model

model/doltag_model.sv stands for the array, the strobe and the amplifiers as equations, and drives
the logic unchanged. Each of a word's k missing bits opens a stack that sinks i_stack while its ML
is above v_dsat and i_stack (2 - v / v_dsat) v / v_dsat below it, so the ML falls from VDD + v_lift
on a straight line and then on a logistic curve, from t_sl after the edge, with
dv/dt = -k i(v) / c_ml. A matching ML settles towards the keeper's level VDD - i_leak / g_keep with
the time constant c_ml / g_keep. The strobe comes at
t_dli + t0 + CODE tstep + t_sbuf after the edge, the amplifier decides on ML at t_samp after it,
and its flag moves t_amp + tau_amp ln(1 V / |dv|) after the strobe, with one t_amp for each flag
direction.

benches/model.py measures every parameter at each corner from block decks on the kit's models
(the extracted row, dly_line, phase_gen, sl_drv and the strobe buffer), runs the model with the
logic in Icarus, and compares its flag delay at the calibrated code with a transistor run of the
flag's path (phase_gen, 16 sl_drv, one extracted row, the delay line at the held code and the
strobe buffer). The agreement per corner is listed below.

| corner | e, model | e, transistors | code | flag delay, model (ns) | flag delay, transistors (ns) | error (%) | t0 (ps) | tstep (ps) | t_samp (ps) | tau_amp (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 6 | 13 | 1.605 | 1.642 | 2.26 | 264 | 61.7 | 105 | 44 |
| ss_cold | 8 | 8 | 13 | 2.146 | 2.200 | 2.47 | 399 | 67.8 | 216 | 75 |
| ss_hot | 10 | 11 | 14 | 2.133 | 2.170 | 1.69 | 349 | 60.7 | 216 | 83 |
| ff_cold | 3 | 3 | 13 | 1.395 | 1.418 | 1.61 | 230 | 62.7 | 64 | 26 |
| ff_hot | 4 | 4 | 13 | 1.448 | 1.477 | 1.94 | 234 | 61.2 | 64 | 36 |
| sf | 8 | 8 | 13 | 1.572 | 1.602 | 1.87 | 230 | 57.1 | 114 | 51 |
| fs | 6 | 6 | 13 | 1.691 | 1.728 | 2.13 | 280 | 63.3 | 105 | 49 |

The error is the model's flag delay (the later of a one-bit miss and a match) against the
transistor path's at the same code, as a share of the latter; the specification's limit is 15 %.
The earliest codes agree at six corners; at ss_hot the model's code 10 lies 4.8 ps past its
boundary, and the project's row model_first_code stays open (signoff/pending). t_samp is measured
on the row's own one-bit miss, stepping from late to early crossings, because the amplifier leans
towards its last decision. Source: model against extraction, sign-off run of commit b79998b
(benches/model.py).

A calibration sweep over supply and temperature by the model is in doc/model_sweep.md
(`make model-sweep`); it was made with the model and delay line of commit d170c13 and has not been
run again.

## 8. Mismatch

Ten fixed-seed mismatch samples of the whole calibration at tt and 30 samples of the amplifier's
offset were run, with the results below (extraction, sign-off run of commit b79998b).

| figure | samples | worst | range | limit |
|---|---|---|---|---|
| calibrated match margin (mV) | 10 | 296.2 | 296.2 to 298.4 | at least 80 |
| calibrated one-bit-miss margin (mV) | 10 | 511.2 | 511.2 to 640.6 | at least 80 |
| wrong flags, CAL_ERR | 10 | 0, 0 | | 0 |
| earliest resolving code | 10 | | 6 to 7 (final code 13 in each) | |
| amplifier offset sigma (mV) | 30 | 6.56 | mean -6.9, -21.0 to 3.9 | at most 12 |

The mismatch deck preloads two matching and two one-bit-miss words by initial condition (the macro
deck proves the writes), calibrates from power-up and searches two keys; every sample must meet its
limit. The offset is found by a bisection on the amplifier inside the extracted row
(benches/sa_offset.sp): the bench lets go of the ML 100 ps before the trial strobe, so that the
ML's own keeper and capacitance hold it through the decision, as in the array, and the offset is
read at the sampling instant.

![mismatch margins](mismatch_margins.png)

## 9. Power

Power is taken over 16 random-key searches at 200 MHz and tt. The macro deck measures the
transistors from the bench supply and the array's share from a 0 V source on its supply. The
logic runs in Icarus through d_cosim and draws no current in ngspice, so its routed power from the
flow (OpenSTA with the activity of an Icarus run of the routed netlist) is added.

| part | power at tt (mW) | source |
|---|---|---|
| array: 18 rows with their precharge, keepers and amplifiers | 0.737 | extraction, macro deck (VARR) |
| periphery: drivers, phase generator, delay line and bias, strobe buffer, kit buffers of the logic's outputs, route estimates, supply network | 0.668 | extraction, macro deck (bench supply less VARR) |
| logic: tcam_ctrl, routed | 1.034 | flow/run.sh (flow/logic_power.txt) |
| total | 2.439 | against 1.5 mW, not met |

The figures are from the sign-off run of commit b79998b. The periphery rose from 0.624 mW with
the route estimates of the top level and the delay line's stronger output stage.
The logic's share is the clocked registers (0.651 mW, 63 %), the clock tree (0.218 mW) and the
gates (0.164 mW). The write path and the calibration's registers sit on latch-based clock gates
and stay still while the macro searches; without the gates the logic took 2.173 mW. The 32 key
registers alone exceed the 0.14 mW that the transistors leave under the limit, so the power row
needs fewer clocked registers or a cheaper periphery (doc/failures.md).

## 10. Logic

The control logic, rtl/tcam_ctrl.sv, goes through the kit's stock OpenROAD flow (flow/run.sh) at
333 MHz with the slow and fast Liberty corners and a 5 % derate. Its figures are below.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0.000 (a latch borrowing time) | at least 0 |
| worst register setup or recovery slack (ns) | 0.0081 (SLI[14], slow) | at least 0 |
| clock gates' enable setup slack, 0.12 ns gating margin (ns) | 0.0080 (slow) | at least 0 |
| worst hold slack (ns) | 0.120 | at least 0 |
| routed DRC, kit DRC, antenna and open-net violations | 0 | 0 |
| slew, load and fanout limit violations | 0 | |
| Icarus benches on the routed netlist (tb_cal, tb_reset, tb_user, tb_logic): failures | 0 | 0 |
| outputs after the CLK fall: latest at slow, earliest at fast (ns) | 1.168, 0.377 | |
| cells, cell area | 751, 11,708 um2 | |
| die | 37,106 um2 | |
| power at tt, 200 MHz, random keys (mW) | 1.034 | |

The slow corner's RC is the typical extraction with 1.15 R and 1.10 C and the fast corner's with
0.85 R and 0.90 C, an assumed spread (the kit ships typical RC rules only). The macro's decks delay
the logic's outputs by the routed figures above, between 0.377 ns at 1.32 V and 1.168 ns at 1.08 V
(flow/logic_delay.txt). The clock is 3 ns (333 MHz). Inputs are budgeted 0.6 ns after the rising
edge and outputs 0.3 ns before it; the replica flags may arrive as late as 2.5 ns. The two flag
registers and the two clock gates take CLK from the port net, ahead of the clock tree. The tree is
asked for sg13g2_buf_4 with an sg13g2_buf_2 root and a fan-out of at most 8; the routed netlist
holds 27 sg13g2_buf_2 and one sg13g2_buf_4 on the clock (flow/run.sh, 6_final.v). The power comes
from OpenSTA with the activity of an Icarus run of the routed netlist: 400 searches with random keys
after calibration.

## 11. Area

The drawn row measures 169.67 x 4.51 um (765.2 um2) and passes the kit's DRC and LVS
(signoff/tcam_row.toml). The parts of the macro's area are listed below; only the row is drawn,
and the decoupling is the kit MIM capacitors' drawn area from spice/gen_top.py.

| part | area (um2) | source |
|---|---|---|
| array, 18 rows | 13,800 | drawn row x 18 |
| VREF decoupling, 115.5 x 184.8 um MIM | 21,340 | netlist |
| VREF_HI and VREF_LO decoupling, 36.5 x 36.5 um MIM each | 2,660 | netlist |
| supply decoupling, 115.5 x 115.5 um MIM | 13,340 | netlist |
| routed logic (die, 32 % utilisation) | 37,100 | flow/run.sh |
| drivers, phase generator, delay line | not drawn | |

The 37,300 um2 of MIM decoupling is 2.7 times the array, and about as large as the routed logic.

![drawn row](tcam_row_layout.png)

## 12. Plots

The plots below come from the sign-off run of commit 123052b (doc/plot_datasheet.py), before the
delay line was sized for the real strobe load and before the route estimates; they were not made
again, because the ss_hot macro run of the latest sign-off run stopped at its operating point.

![strobe at seven corners](strobe_corners.png)

![delay against code](dly_code.png)

![calibration codes](code_corner.png)

![macro at ss_hot](macro_ss_hot.png)

## 13. Limitations

The power row is not met once the logic is counted, and the model's earliest code is one early at
ss_hot (signoff/pending). The delay line's step leaves 55 to 70 ps at the crossings of process,
supply and temperature. Several figures sit at their limits on the delay line sized for the real
strobe load: the earliest code at ss_hot is 11 (project limit 11) with the final code 15, the drift
margin at ss is 81.8 mV (limit 80) and the droop searches' last flag comes 2.474 ns after the edge.
At 333 MHz PRE_N falls 98 ps before the far search lines at ss_hot (phase_overlap_333), and the
SAR there finds an earliest code of 13 against 11 at 200 MHz; the cause was not analysed (the
logic's outputs settle about 0.23 ns before the next edge at that corner). The
delay line, drivers and phase generator are not drawn, so their figures are schematic. The noise of
the clocked amplifier has not been estimated (ngspice's devices are silent in a transient). ngspice
stops at random at the macro's operating point with the Icarus co-simulation (doc/failures.md,
simulator).
