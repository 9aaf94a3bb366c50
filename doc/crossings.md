# Doltag crossings

## 1. Purpose

The locked corners pair a slow process with low supply and a fast process with high supply. The
specification's ranges also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI:

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| slow and cold at high supply | mos_ss | 1.32 V | -40 C | wcs (the ss_cold corner's) |
| fast and hot at low supply | mos_ff | 1.08 V | 125 C | bcs (the ff_hot corner's) |
| passives against transistors | mos_ss, mos_ff | 1.08 V, 1.32 V | 125 C | bcs with mos_ss, wcs with mos_ff |

The first two runs use `signoff sim` with the corner's supply moved (`--at vdd=...`). The last pair
changes the model lines of a run deck by hand, because a corner fixes its passives; it applies only
to blocks with kit passives (the delay line's MIM units and the reference decoupling).

## 2. Results

Each row names the command that made it. Every figure is from the schematic unless it says
extraction.

| block | bench | crossing | result | command |
|---|---|---|---|---|
| tcam_row (cell, ml_pre, sa) | benches/row_drawn.sp, extraction | ss, 1.32 V, -40 C | 0 wrong flags, fall_lo 224.3 ps | `signoff sim signoff/tcam_row.toml row --corner ss_cold --at vdd=1.32` |
| tcam_row (cell, ml_pre, sa) | benches/row_drawn.sp, extraction | ff, 1.08 V, 125 C | 0 wrong flags, fall_lo 315.3 ps, kick 144.2 mV | `signoff sim signoff/tcam_row.toml row --corner ff_hot --at vdd=1.08` |
| tcam_row | passives | both | not applicable: the row holds no kit passive | |
