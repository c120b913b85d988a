* dco_settled: a bench element that starts the DCO's tail gate at its settled voltage.
* spice/dco_core.sp filters the tail mirror's gate (tg) from the diode (ibias) through 125 kohm
* and ~7.4 pF of MIM plus the 90 tail gates (tau ~1 to 2 us).  No DC current flows in that
* resistor, so once the DCO runs steadily tg sits at the diode's voltage.  A transient that
* starts from the DC point does not: the oscillation's growth couples a step into tg through
* the tail's Cgd (~3.4 mV above the diode at tt and ff), which then relaxes over microseconds,
* and the DCO's frequency creeps with it.  In silicon the DCO runs for the logic's SETTLE
* (1500 reference cycles) before the band search, so a bench that measures the running DCO
* wants it settled.  Until tclamp this ties tg to a copy of the diode's voltage through 100 ohm
* (tau ~1.5 ns with the filter's C), then opens (1e13 ohm); the circuit is not changed.
* Scratch runs of the top level (spice/dunestrobe.sp with every bank line tied, band 43, lines
* as the ff transistor run's, 2026-12-22, schematic, trap at 6.25 ps, 100 ns):
*   without it, ff: tg 3.4 mV above the diode, f 3.187035 GHz over 20 .. 32 ns creeping
*     +3.8 kHz/ns (+38 kHz a reference cycle) to 3.187261 over 80 .. 92 ns; tt: 3.2 mV,
*     +1.6 kHz/ns;
*   tclamp 12 ns, ff: 3.192983 GHz over 15 .. 27 ns, 3.192975 over 80 .. 92 ns (-0.1 kHz/ns),
*     tg within 0.2 mV of the diode; tt: -0.3 kHz/ns.  The settled DCO runs 6.0 MHz (ff) and
*     3.5 MHz (tt) above the creeping one at 20 ns;
*   tclamp 4 or 6 ns (ff, 60 ns): the amplitude is still growing at the release and leaves tg
*     0.3 / 0.1 mV off, f 0.45 / 0.13 MHz under the 12 ns case: release after the amplitude
*     has settled (12 ns here).
* Use: xset <tg node> <diode node> dco_settled tclamp=12n, e.g. in the top level
*   xset x1.xdco.xcore.tg x1.ib_dco dco_settled tclamp=12n
.subckt dco_settled tg ib params: tclamp=12n
etg tgset 0 ib 0 1
vctl ctl 0 pwl(0 1 {tclamp} 1 {tclamp + 0.1n} 0)
sclamp tg tgset ctl 0 swsettled
.model swsettled sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
.ends dco_settled
