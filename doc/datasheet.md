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
  VREF_LO) reads miss; the code is then min(earliest + 1 + 10, 15), ten guard codes that cover a
  die calibrated at -40 C and 1.32 V and searching at 125 C and 1.08 V, and a confirming search at
  that code needs the match replica (against VREF_HI) to read match and the miss replica miss. A
  miss replica still reading match there raises the code by one and confirms again (at most
  twice). CAL_DONE rises 15 falling edges after RST_N rises (at most 19 with retries; limit 40).
  Any failure sets CAL_ERR and CODE = 15. With OVR_EN high at reset release the SAR is skipped:
  CODE = OVR_CODE, one confirming search without retry, CAL_DONE after 7 edges, and CODE keeps
  OVR_CODE whatever that search reads (CAL_ERR reports it).

## Performance

Schematic, macro deck (benches/macro.sp), sign-off run of commit 5a6e404 (2026-12-25). Margins are
read at the strobe (SAE at 50 % at the amplifiers) on every written word; the specification asks
for 120 mV each way, the flag delay at most 2.5 ns, power at most 1.5 mW at tt.

| corner | wrong flags | cal cycles | flag delay (ns) | margin match (mV) | margin miss (mV) | droop wrong flags | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 14 | 0.95 | 331 | 388.5 | not run (droop 0) | 0.99 |
| ss_cold | 0 | 14 | 1.32 | 328 | 199.4 | not run (droop 0) | 0.75 |
| ss_hot | 0 | 14 | 1.29 | 326 | 114.9 | 0 | 0.79 |
| ff_cold | 0 | 14 | 0.77 | 334 | 660.7 | not run (droop 0) | 1.24 |
| ff_hot | 0 | 14 | 0.81 | 312 | 521.9 | 0 | 1.35 |
| sf | 0 | 14 | 0.92 | 328 | 258.5 | not run (droop 0) | 1.02 |
| fs | 0 | 14 | 1.02 | 310 | 380.3 | not run (droop 0) | 1.04 |

Unmet: the miss margin at ss_hot (114.9 mV against 120), and, at 333 MHz (the stretch point, ss_hot
only), 18 wrong flags: the amplifier's reset does not finish within the 1.5 ns low phase
(doc/failures.md). The calibration settles on code 3 (its earliest code, 1, plus two guard codes)
at every corner.

Other figures of the same run: sense-amplifier offset sigma 8.5 mV over 30 fixed-seed samples at
tt (limit 12); calibrated margins over 10 fixed-seed mismatch samples at tt (mismatch deck) 333.9 mV (match) and 376.0 mV (miss) at worst, each sample with 0 wrong flags and CAL_ERR 0;
delay-line step 55.2 to 70.3 ps over the seven corners, t0 238 ps at ff_cold, monotonic
everywhere; the logic's outputs all known after reset in Icarus. Power is the transistors' alone:
tcam_ctrl runs in Icarus through d_cosim and draws no current in ngspice; the flow's power report
for it is not built yet.


## Not characterised yet

The drawn and extracted row, the real-number model and its agreement with the transistors, the
logic's flow (timing, routing and its power, which the transistor power figure above does not
include: the logic runs in Icarus through d_cosim and draws no current in ngspice), drift after
calibration (second review, case 1), and the noise of the clocked amplifier (ngspice's devices are
silent in a transient; no .noise estimate has been made). signoff/pending lists all but the noise
estimate, which no row of the specification asks for.
