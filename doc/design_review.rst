Second review of the plan: cases
================================

Four cases found by reading the plan and the specification (a second review of the plan, no
simulation).  Each is entered here as it holds for the plan, with what this project has done
about it and what shows it.  Parts that are not built yet carry the case as a rule in their
description below and as a row of ``signoff/pending``.

1. The narrow proportional step crosses the P bank's largest binary carry
-------------------------------------------------------------------------

With the base code at 64, a narrow step of k = 4 toggles the 64-unit group against 60 other
units, so a 1% error of the big group moves the step by ~20 kHz and random mismatch of the
units moves it far more; the trim, which toggles only the 64 and 32 groups, does not see it.

*Status: fixed in part.*  The loop filter's base code is B = 68 (``rtl/loop_filter.sv``): a
narrow step of k = 4 or 5 toggles only the 4- and 1-unit groups
(``tests/rtl/tb_loop_filter.sv`` checks every k; the fine-unit mismatch bench,
``benches/fine_unit_mm.sp``, gives one P unit a sigma of 7.9 aF at tt, so the 5-unit step
around 68 has a sigma of ~18 aF against ~89 aF around 64, an estimate from the unit's sigma).
Not done yet: fixed-seed mismatch samples of the actual narrow step in the DCO bench, with the
groups built from separate units (``signoff/pending``: ``review2_narrow_step_mismatch``).

2. A reference far outside the DCO's reach is reported as locked
----------------------------------------------------------------

A 75 MHz reference leaves the search in the lowest band with a 15 MHz beat that reverses the
detector every few cycles: run statistics read as lock, the integral code stays near
mid-scale, and the trim computes k = 0, so narrow gear claims lock where the specification
wants cal_fail and no lock.

*Status: not built yet.*  Rule for the band search and sequencer: after the search, count the
chosen band again and unless the count is within 4 of 512, set cal_fail and block lock; a
wide-lock time-out; bench cases with near and far references on both sides
(``signoff/pending``: ``review2_far_reference``).

3. Temperature drift after lock can exhaust the integral bank
-------------------------------------------------------------

A cold start at -40 C with the allowed search residual leaves ~10 MHz of the integral
half-span; warming to 125 C uses it up, lock is lost, and the sequencer's wide gear in the
same band never reaches 3.2 GHz again, since band steps happen only after wide lock.

*Status: not built yet.*  Rule for the sequencer: after wide lock, step to the band nearest
integral mid-scale; size the integral half-span for measured drift over temperature and
supply plus the residual; if relock times out, run the band search again; a drift case in
the model and the logic bench (``signoff/pending``: ``review2_temperature_drift``).

4. The trim can take a crossing near its starting edge for a half-period slip
-----------------------------------------------------------------------------

After wide lock the phase sits a few ps either side of zero: a freeze 3 ps late makes the
detector reverse one cycle after B+G is set, N1 reads 1 instead of ~1100, and k rounds to 0;
N2 has the same flaw near the half-period edge.

*Status: not built yet.*  Rule for the trim: after each change to B+G or B-G keep counting
but ignore reversals for the first 64 reference cycles; test from early and late starting
phases (``signoff/pending``: ``review2_trim_blanking``).
