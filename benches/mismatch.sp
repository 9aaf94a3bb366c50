Doltag mismatch: calibration, two matching and two one-bit-miss words, two keys
* One fixed-seed mismatch sample a run, at the typical corner: power-up, reset, calibration, a
* write of the word into rows 0 and 1 and of one-bit misses at the far (row 2) and near (row 3)
* cells, then two searches of the word (one with bits 4 to 11 masked). The rig is benches/rig.inc.
* Figures (benches/macro_post.py mismatch): margin_match_mv, margin_miss_mv (worst over the written
* rows at the strobe), wrong_flags, cal_cycles, cal_err.
.param tclk=5e-9 droop=0 ibias=10e-6
.include $ROOT/benches/mismatch_stim.inc
.include $ROOT/benches/rig.inc
.end
