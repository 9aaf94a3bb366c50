# Doltag datasheet

16-word by 16-bit ternary CAM macro, IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C.
Every figure names its source: **schematic** (ngspice on the hand-written netlists with the kit's
models), **extraction** (the drawn matchline row, layout/tcam_row.py, extracted for capacitance
and simulated in every macro deck, with the rest of the macro on its hand-written netlists) or
**model** (none yet: the real-number model is not built). The performance table is filled from
the sign-off run named under it.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | clock; the rising edge is the search edge; inputs are registered on the falling edge |
| RST_N | in | reset, active low, asynchronous assert; its release starts the calibration |
| SE | in | search this cycle (registered at the falling edge before the cycle) |
| WE | in | write this cycle (registered likewise; a cycle with SE and WE writes) |
| KEY[15:0] | in | search key |
| KMASK[15:0] | in | 1 = key bit masked (matches anything) |
| WD[15:0] | in | write data |
| WX[15:0] | in | 1 = stored bit is don't-care |
| WADDR[3:0] | in | written word |
| OVR_EN | in | test input: 1 at reset release loads CODE from OVR_CODE instead of the SAR; tie low in use |
| OVR_CODE[3:0] | in | test input: the strobe code loaded when OVR_EN is 1 |
| MATCH[15:0] | out | 1 = word matches; valid within the flag delay of a search edge, held through write and idle cycles until the next search's strobe |
| CAL_DONE | out | calibration finished (also after a failure) |
| CAL_ERR | out | calibration failed; the strobe code is then 15, the latest |
| VREF | in (analog) | matchline reference of the word rows: 0.25 V below the supply, following its slow changes but not a fast droop (a bench source and its impedance); 32 pF MIM on chip |
| VREF_HI | in (analog) | match replica's reference: VREF + 0.145 V, defined the same way; 2 pF MIM on chip |
| VREF_LO | in (analog) | one-bit-miss replica's reference: VREF - 0.2 V, defined the same way; 2 pF MIM on chip |
| IBIAS | in (analog) | delay-line bias, 10 uA into the macro |
| VPWR, VSS | supply | 1.08 to 1.32 V; 20 pF MIM decoupling on chip |

## Operation

- **Search** (SE registered at the CLK fall): at the rising edge the phase generator ends the
  precharge (PRE_N rises), then, after two kit delay cells, gates the key onto the search lines
  (SEN = CLK and PRE_N, by logic, never overlapping the precharge); sl_drv holds the column levels
  while SEN is high, so the next key cannot reach a search line during a decision. A stored bit
  that differs from an unmasked key bit opens a two-transistor stack and discharges its matchline.
  The strobe SAE leaves the delay line at t0 + CODE x tstep after the edge and reaches the 16 row
  amplifiers and the two replica amplifiers through two sg13g2_buf_16 in parallel. Each StrongARM
  compares its matchline with its reference and its output latch sets MATCH (1 = match). The
  margins are read where SAE at the amplifiers crosses the tail NMOS's threshold (vt_cc at
  L = 0.13 um, 225 to 496 mV over the corners): the amplifier starts to sample there.
- **Write** (WE registered at the CLK fall): WEN is a self-timed pulse from the rising edge; the
  addressed word line and the bit lines are driven only while it is high, and the bit lines return
  high when it ends. No strobe fires in a write or idle cycle, so the flags hold.
- **Calibration**, after RST_N rises: the logic writes row 16 with KCAL = 0xA5C3 and row 17 with
  KCAL but bit 0 (the cell farthest from the amplifier) inverted, then searches KCAL: four SAR
  trials, two cycles each, find the earliest code at which the one-bit-miss replica (against
  VREF_LO) reads miss, e; the code is then e + 10 (ten guard codes that cover a die calibrated at
  -40 C and 1.32 V and searching at 125 C and 1.08 V), but no later than 13, or e + 4 where that is
  later, and never past 15 (the slowest corner resolves at 9, and code 13 leaves its one-bit miss
  211 mV below VREF); a confirming search at that code needs the match replica (against VREF_HI) to
  read match and the miss replica miss. A miss replica still reading match there raises the code by
  one and confirms again (at most twice). CAL_DONE rises 15 falling edges after RST_N rises (at
  most 19 with retries; limit 40). Any failure sets CAL_ERR and CODE = 15. With OVR_EN high at
  reset release the SAR is skipped: CODE = OVR_CODE, one confirming search without retry, CAL_DONE
  after 7 edges, and CODE keeps OVR_CODE whatever that search reads (CAL_ERR reports it).

## Performance

Extraction (the drawn row as each of the 18 rows, the rest on the hand-written netlists), macro
deck (benches/macro.sp), sign-off run of commit 7802227 by .ci/run in a fresh clone (2026-12-25).
Margins are read on every written word at the sampling instant: where SAE at the amplifiers
crosses the tail NMOS's threshold (vt_cc at L = 0.13 um), when the amplifier starts to sample and
before its own kick. The specification asks for 0 wrong flags, 120 mV each way, a flag delay of at
most 2.5 ns and at most 1.5 mW at tt; the project's rows ask for cal_first between 2 and 11 and a
write margin of at least 100 ps. Every figure below meets its limit.

| corner | wrong flags | cal cycles | cal_first | code | flag delay (ns) | margin match (mV) | margin miss (mV) | kick (mV) | write margin (ps) | droop wrong flags | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 14 | 5 | 13 | 1.735 | 276.3 | 713.9 | 235.5 | 256.2 | not run | 1.360 |
| ss_cold | 0 | 14 | 7 | 13 | 2.310 | 282.9 | 379.2 | 185.2 | 241.3 | not run | 1.049 |
| ss_hot | 0 | 14 | 9 | 13 | 2.227 | 280.2 | 199.4 | 205.5 | 367.9 | 0 | 1.091 |
| ff_cold | 0 | 14 | 2 | 12 | 1.441 | 278.0 | 1,030.3 | 275.1 | 178.0 | not run | 1.685 |
| ff_hot | 0 | 14 | 3 | 13 | 1.570 | 266.1 | 957.0 | 283.8 | 253.3 | 0 | 1.803 |
| sf | 0 | 14 | 6 | 13 | 1.707 | 273.6 | 461.8 | 237.4 | 291.2 | not run | 1.401 |
| fs | 0 | 14 | 5 | 13 | 1.832 | 269.0 | 697.7 | 251.2 | 306.6 | not run | 1.415 |

The droop searches (the supply stepped 60 mV down across the strobe) run at ss_hot and ff_hot,
the two 125 C ends of the supply; the flags then arrive 2.30 to 2.44 ns after the edge at ss_hot
and 1.61 to 1.64 ns at ff_hot, all right. Power is
the specification's figure at tt; the other corners' power is printed for reference. The kick is
the largest move of a matching ML after the sampling instant while SAE is high (printed, not
judged; about 50 mV was the plan's aim).

Other figures of the same run, each with its source:

| figure | value | source |
|---|---|---|
| fast_333: wrong flags at 333 MHz, ss_hot | 0 | extraction, macro deck |
| sense-amplifier offset sigma, 30 fixed-seed samples at tt | 6.14 mV (limit 12) | extraction, sa_offset |
| systematic offset, seven corners | -10.4 to -19.3 mV (-12.0 at tt) | extraction, sa_offset |
| amplifier decision, SAE 50 % to the flag | 432 ps at tt, 697 ps at ss_hot | extraction, sa_offset |
| memory test with the macro's 333 MHz strobe | 0 repeated decisions at every corner | extraction, sa_offset |
| calibrated margins, 10 fixed-seed mismatch samples at tt | 293.3 mV (match), 642.3 mV (miss) at worst; 0 wrong flags, CAL_ERR 0 in each | extraction, mismatch deck |
| drift: calibrated at -40 C and 1.32 V, searching at 125 C and 1.08 V with the code held | ss: code 13, 0 wrong flags, miss margin 211.5 mV, match 297.3 mV; ff: code 12, 0, 304.1 mV, 286.0 mV | extraction, drift bench |
| delay-line step over the seven corners | 55.15 to 70.28 ps (70 is the project's bound) | schematic, dly_line |
| delay-line t0 | 237.9 ps at ff_cold, 376.8 ps at ss_cold | schematic, dly_line |
| logic outputs after reset | all known | Icarus |
| drawn row | 169.67 x 4.51 um, 765.2 um2; DRC 0, LVS match | layout, signoff/tcam_row.toml |

Power is the transistors' alone: tcam_ctrl runs in Icarus through d_cosim and draws no current in
ngspice; the flow's power report for it is not built yet.

## Not characterised yet

The real-number model and its agreement with the transistors, the logic's flow (timing, routing
and its power, which the transistor power figure above does not include), and the noise of the
clocked amplifier (ngspice's devices are silent in a transient; no .noise estimate has been
made). signoff/pending lists all but the noise estimate, which no row of the specification asks
for. The delay line, drivers and phase generator are not drawn: their figures are schematic.
