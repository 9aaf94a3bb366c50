Doltag macro: power-up, calibration, 16 writes, 32 searches, flag hold, droop searches
* Supply ramp; cells from the random state that the ramp and benches/macro_state.inc's fixed-seed
* imbalance leave them in; reset; calibration; a write burst of 16 words (complementary words in
* neighbouring rows); 16 designed and 16 fixed-seed random keys (some bits masked) at {tclk}; a
* write and an idle cycle that must hold the flags; and, where {droop} > 0, eight searches with the
* bench supply stepped down by droop across the strobe. The rig is benches/rig.inc.
* Figures (benches/macro_post.py macro, from the waveforms): wrong_flags, cal_cycles, cal_err,
* flag_delay_ns, margin_match_mv, margin_miss_mv, droop_wrong_flags, power_mw,
* mid_margin_match_mv, mid_margin_miss_mv, phase_overlap_ps, phase_gap_ps.
.param tclk=5e-9 droop=0 ibias=10e-6
.include $ROOT/benches/macro_stim.inc
.include $ROOT/benches/rig.inc
.end
