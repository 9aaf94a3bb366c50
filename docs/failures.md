# Design failures

Each failure met while designing Doltag, with its cause and its fix. Figures are from schematic
simulations (ngspice, the kit's models) unless a line says otherwise; the run named is the deck or
command that showed it.

## Macro and benches
- **Every row lost its supply in the macro deck.** Cause: ngspice renames a node called `vdd` to
  the parameter `{vdd}` on an instance line of more than about 100 nodes when the deck has a
  `.param vdd` (the sign-off command appends one): the rows' (103 nodes), the array's and the
  logic wrapper's instance lines all carried the supply. Shown by a two-resistor deck (95 nodes:
  2.4 mA drawn; 105 nodes: 0 mA). Fix: the supply net is VPWR in tcam_array, doltag and the
  benches' top level; the leaf blocks keep VDD on their short instance lines.

## Logic and co-simulation (benches/cosim_smoke.sp, tb/)
- **Comparisons in a `.control` block wrote stray files.** Cause: `>` in a `let` is output
  redirection. Fix: `gt` and `lt`.
- **A test counted one clock edge too many (16 for 15).** Cause: CAL_DONE read at the edge itself,
  before the register updated. Fix: read 10 ps after the edge.
- **Reset not applied without a clock edge.** Cause: RST_N low from time 0 gives no falling edge, so
  neither Icarus nor d_cosim applies the asynchronous reset until the first CLK falling edge. Fix:
  tb_reset starts RST_N unknown, then low; the benches hold RST_N low for three cycles.

## Delay line (benches/dly_line.sp)
- **Starved tap-chain stages spread 1.6 to 2.0 times over the corners.** Cause: the fixed parts of
  each stage and a soft trip at 1.08 V, where VDD is close to Vtn + |Vtp|, dominate. Fix: one
  switched-capacitor ramp, so that a step is Cu dV / I.
- **A balanced detector tripped softly at ss_cold** (effective swing about 0.75 VDD). Fix: a
  low-trip detector (switches near Vtn), so the swing is VDD - Vtn.
- **0.3 um transmission gates lagged the units at ss_hot** (steps 44 to 60 ps). Fix: 1u/1u gates.
- **Floating unused units shared charge** when a code bit turned on (steps of 41 and 77 ps either
  side of code 7 to 8 at ss_hot). Fix: a hold PMOS and a precharge PMOS on each unit.
- **An NMOS-only unit switch joined the ramp late**, only below VDD - Vtn: steps up to 98 ps and one
  negative (-3.7 ps) at ss_hot. Fix: back to transmission gates.
- **The mirror gate bounced** (200 fF against a 7 kOhm diode): the charge moved as the current
  source switched recovered over about 1.5 ns and bent the delay against code. Fix: 1.3 pF on the
  gate; ff_cold flattened, ss_hot still bows (open).
- **The bench paired the k-th DLI rise with the k-th SAE rise**, and gave negative delays once SAE
  had an extra edge during the supply ramp. Fix: each SAE edge is measured from its own DLI edge.

## Phase generator (benches/drivers.sp)
- **First version: 8 gates from CLK to SEN, 626 ps at tt.** Fix: a 4-gate path, with CLK AND NOT
  SAEd computed ahead. Still over the 200 ps budget at ss_hot (408 ps, open).
- **WEN from two dlygate4sd3 cells ended 1.44 ns after the edge at ss_hot**, past 1.2 ns (0.3 ns
  before CLK falls at 333 MHz). Fix: one cell.
