Second review of the plan: cases and where they stand
=====================================================

Cases found by reading the plan and the specification side by side, before the whole circuit had
run. Each entry says, in the project's own words, what the case is, whether it held for the plan,
and what the design does about it now. The first review's faults (DR1 to DR8) are tracked in
doc/review.md.

1. Strobe code frozen at power-up against later drift
------------------------------------------------------
Held for the plan. The code is set once, at the supply and temperature of power-up, and the delay
line's step barely tracks the matchline's speed; a die calibrated cold and fast and then run hot
at 1.08 V strobes early, and a one-bit miss can be read as a match. Every row of the lock
calibrates and searches at one corner, so none shows it.

Status: still open and listed (signoff/pending, ``cal_drift``). tcam_ctrl now adds two guard codes
(about 120 ps) after the SAR's earliest resolving code and confirms the match replica there, but
they were sized for the amplifier's integration after the strobe (doc/failures.md), not for one
die's worst supply and temperature drift, the line's range was not extended, and no bench yet
searches with the code held from the opposite extreme.

2. A failed calibration passing every row on the fallback code
--------------------------------------------------------------
Held for the plan. Fixed: tcam_ctrl raises CAL_DONE together with CAL_ERR on a failure (and sets
CODE = 15); the macro and mismatch post-processing count a set CAL_ERR as a wrong flag (the
replicas' confirmation failed), and the project's own row ``cal_ok`` (macro.cal_err at most 0)
fails on it at every corner. The model's transistor run comes with the model.

3. Write and idle cycles firing the strobe
------------------------------------------
Held for the plan. Fixed: the phase generator gates DLI with SRCH, which tcam_ctrl registers on the
CLK fall for a user or calibration search only, so no strobe fires in write or idle cycles and
the flags hold. The macro deck follows its last search with a write and an idle cycle and counts
any flag that moved as wrong.

4. One noisy confirming search failing a good die
-------------------------------------------------
Held for the plan. Fixed in the logic: when the confirming search reads MISS_R as match, tcam_ctrl
raises CODE by one and confirms again, at most twice and never past 15, before it sets CAL_ERR.
tb/tb_cal.sv checks one retry, two retries and an exhausted retry.

5. The power row leaving out the macro's clocked logic
------------------------------------------------------
Held for the plan. Not built yet: the logic's flow (and so its power report) is not in the
project. Listed in signoff/pending (``power_logic``); until then macro.power_mw is the
transistor part alone and says so.
