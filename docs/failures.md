# Design failures

Each entry: what failed, its cause, the fix.  Figures name the bench and corner that showed
them; all are schematic simulations (no block is drawn yet).

## Fine banks (ibank, pbank)

- **I LSB read 27 aF instead of 21** (benches/fine_unit_cv.sp, tt).  The first 1-LSB cell had
  devices on outp only; its uncancelled 3.2 GHz channel current bounced the inverter-driven
  control line.  Fix: a zero-difference pair on outn, so the two sides' currents cancel on the
  lines (21.4 aF).
- **P unit 32.2 kHz, or I/P of 0.50 to 0.52.**  The plan's L 0.19/0.19 against 0.15 um gave a
  unit over the 26-32 kHz target; 0.185/0.185 brought the I LSB to half the P unit (the
  specification wants at most half).  Cause: the 5 nm grid, one step being ~7 aF.  Fix: one
  side at 0.19 and one at 0.185 (46 aF, 29.9 kHz at tt, I/P 0.46).
- **Mismatch bench read -290 aF carries and a 36 aF P unit** (benches/fine_unit_mm.sp).  A
  shared buf_2 drove 90 kit inputs and left the lines half-switched when the second window
  opened; it passed with 5 samples and failed with 30.  Fix: buf_16/inv_16 drivers in that
  bench, checked against a single-sample run.
- **Length sweep read 48 aF for a 0.15 um device instead of 234.**  Single-sided devices shared
  a buffer-driven line, which bounced (the cause of the first entry).  Fix: DC line levels
  through 1 ohm in that device-only bench.

## Divider and buffer

- **div2_cml sat at its balanced point at ss, even at 2.6 GHz** (benches/divider.sp, ~40 uV of
  output swing).  Cause: tails in triode (0.13 V), pairs at gm/ID ~4 at 125 C, hold loop gain
  ~1.2.  Fix: nfet_01v8_lvt pairs of W 6 (nf 2), clock bias 0.68 vdd, tails W/L 44/0.3; it now
  divides 1.5 to 5.5 GHz at ss.
- **A symmetric divider never leaves its balanced start in simulation** (no noise in a
  transient).  Fix, in benches only: an .ic that starts the outputs 0.3 V apart.
- **cml2cmos duty 52.5% at 1.0 V swing and 61% at 0.8 V at ss, with no mismatch.**  Stage 1's
  gain was ~1.2 at 3.2 GHz, so the next stages sliced a slow sine at a shifted level.  Fix:
  stage 1 Wn 2/Wp 4.4, stage 2 at fan-out 1, cross-coupled pair at half strength (48.1 to
  51.95% over 30 samples at every corner, benches/buffer.sp).

## Bias and detector

- **Bias stuck at 3.4 uA whatever the resistor** (benches/bias.sp, first run): MN2's drain on a
  dangling node, the start-up leg stuck on.  Fix: the node.
- **Bias started only at 1.62 V at ff/-40 C.**  The injector pushed current from the PMOS gate
  into the NMOS diode, so start-up needed vdd > VSG(P) + VGS(N).  Fix: the injector pulls the
  PMOS gate to vss (starts at 1.27 V at ff).
- **Bias power read 0.285 mW against 0.271**: trap ringing of point readings behind 1 ohm and
  100 pF.  Fix: the meter after the decoupling, and a 2 us average.
- **Detector v1, 0.40 ns from ref to early_raw** (benches/bbpd.sp, tt): a NAND SR latch whose
  second output only follows the first, behind a two-inverter clock buffer.  Fix: a
  Nikolic-style latch with ref clocking the sense amplifier directly (0.19 ns).
- **0.435 ns for one decision**: with a VDD/2 reference and div low, only the reference-side
  device conducted, with ~0.25 V of overdrive.  Fix: reference at 0.65 vdd, a wider input pair
  and tail (0.27 ns at ss).
- **1 to 20 ps of hysteresis at tt**: the latch drivers' gates sat on the sense amplifier's
  outputs, so the held state favoured the last decision.  Fix: the latch fed through inverters
  (under 0.1 ps); the rest was kickback on the reference node, cured by four times the bypass
  capacitance and half the resistance (under 0.01 ps).
- **gm/ID table, pfet_01v8 L 0.15: the gm/ID = 15 row at VGS 0.25 V** (benches/gmid.sp).  At low
  VGS junction leakage and GIDL set the current and the curve crossed 15 twice.  Fix: the
  table scans down from strong inversion and drops points under 0.05 uA/um.

## Logic and d_cosim

- **A 107-bit d_cosim output port broke the build**: vlnggen's shim passes ports of at most 32
  bits.  Fix: four output ports of 26 or 27 bits; `make rtl` fails if their generated order
  differs from rtl/cosim_ports.md.
- **vlnggen with only .sv sources named its library ".so"**: it names its output after the
  last .v argument.  Fix: the wrapper goes in last through a link named cosim_top.v.

## Loop runs

- **The settling run took 3 minutes for 2 us of 20** (benches/loop_settle.sp, tt).  Kit buffers
  on the fourteen phi/plo lines and seven kit mux2 cells, none of which change the phase error
  by more than 0.03 ps, tripled the time of each step.  Fix: phi and plo straight from the
  bridges, and the behavioural DCO's P bank following the detector's latch output after the
  P bank's measured delay; the phase error is read from the model's exact phase, which lets
  the step grow to 50 ps (16 us in about 6 minutes).
- **The transistor run's time step collapsed at 26 to 34 ps** ("timestep too small", tt) when
  the DCO was started by an .ic of its tank nodes.  Fix: a 60 ps, 2 mA differential kick into
  the tank, a bench stimulus standing in for the noise that starts it in silicon.

## DCO (core, coarse bank, tank)

- **Standard-Vt core did not oscillate** (0.3 mA, benches/dco_startup.sp, tt): pfet |Vt| 0.94 V
  plus nfet 0.66 V left no headroom in the complementary pair.  Fix: LVT pairs.
- **Tail in triode**: a W 2 / L 0.5 diode had Vgs 0.95 V at 50 uA, the tail sat at 0.18 V and
  gave 3.1 mA.  Fix: a W 5 diode unit, mirrored x90 (4.35 mA at tt).
- **An .ic across the tank put 0.1 A through the coil's 2 ohm at t = 0** and 5 ns took over
  10 minutes.  Fix: a 200 ps, 0.5 mA current kick (the DCO benches).
- **m= on an X line of a project subcircuit is ignored by ngspice**: the coarse bank came out
  0.17 pF instead of 1.68 pF.  Fix: a parameter n and m={n} on every kit instance inside.
- **Start-up loop gain 1.13 at ss** with W 60/100 pairs (tail in triode).  Fix: W 120/240 and the
  x90 mirror (2.39 at the band holding 3.2 GHz).
- **Band 63 at 3.41 GHz**: no fixed capacitance.  Fix: 0.62 pF of fixed MIM and L = 1.0 nH.
- **P step read 33 to 265 kHz** from two windows: the frequency drifts ~4 kHz/ns after a line
  switch.  Fix: plo/phi/plo/phi windows combined as (f2 - 3 f3 + 3 f4 - f5)/4.
- **21 minutes a band** in the DCO bench.  Fix: one buf_16 for the 69 I lines that switch
  together, KLU and bypass, a shorter start (6 to 7 minutes); a separate two-state band-scan
  bench (benches/dco_band.sp, ~1.4 minutes a band) for the range rows.
- **State window too short at ss band 63** (2.71 GHz): the measure check caught it, no stale
  number.  Fix: longer windows.

## Loop bench in CI (first CI run of this issue)

- **Every loop figure at every corner voided** ("the logic left wide gear"): the tie check read
  the logic's bridges at t = 0, before d_cosim's first event, where they are undefined.  Fix:
  the check starts at 1 ns.
- **Thermometer lines t41 and t42 moved while tied** (tt): the 20 ps step's correction moved the
  integral code 152 LSB, past the buffered lines c-2 .. c+1.  Fix: c-3 .. c+3 buffered.
- **Settling run not held at tt**: lock came at 18.0 us of a 20 us run, so the last 200 cycles
  began before it.  Fix: 26 us.
- **range_low missed at ff (3.126 GHz)**: the band scan stopped 8 bands above the centre; the
  bands below 3.12 GHz lay 9 bands up (the coarse step is smaller at the low MIM corner).  Fix:
  11 bands above the centre (3.111 GHz).
- **ss transistor run: no divided edge in the alignment window** (22 to 31 ns): the edges fell
  at 21.6 and 31.6 ns.  Fix: a window over a period long (18 to 31.5 ns), the latest edge.
- **The settling run started 0.99 ns late at ss**, under the 1 ns asked, as the detector's
  offset and buffer delays take ~0.1 ns.  Fix: 1.25 ns at the model (1.09 to 1.15 ns seen).

## Second round: repairs of the first loop's review, calibration logic, model, noise

- **The coarse bank's feeds were one resistor a bit** (design review R19).  The kit's
  res_high_po_0p35 ignores `m` on its instance line (benches/kit_m_check.sp, tt: 100.4 kohm at
  m = 1 and m = 4; cap_mim_m3_1, nfet_g5v0d10v5, nfet_01v8 and pfet_01v8 read 4.000), so bit 5's
  32 units hung on one feed each way: its bias nodes were not within 1% 298 ns after a switch,
  the bank's off-state Q read 578 instead of 119 and its on/off ratio 2.437 instead of 2.377
  (benches/bank_ratio.sp, tt).  Fix: every unit its own three feeds (189 instances), per-bit line
  drivers of n/2 minimum devices; bit 5 now settles in 118 / 74 ns (on / off edge, tt).
- **A resonance read to 1 kHz only**: ngspice's `meas` keeps 7 digits.  Fix: the zero of
  Im(Y) interpolated in the control language (benches/dco_bands_ac.sp), and transient windows
  read in Python from wrdata.
- **A single window 14 ns after the start read the DCO 205 ppm low** (tt): its amplitude
  overshoots after the start kick and decays with ~4.5 ns.  Fix: three windows a state,
  extrapolated (Aitken), with a settling 3.2 GHz tone as the control (benches/dco_band.sp).
- **The large-signal shift differs between the band's ends and grows with the band code**
  (1.0085 against 1.0096 at band 26; 1.0015 at band 3 to 1.013 at band 58, tt).  Fix: one
  correction a band end, linear in that end's small-signal frequency; bands outside the three
  check bands are extrapolated (0.6 coarse LSB off at band 58 by a transient by hand).
- **The wide gear rang, and then could not pull in within its time-out** (design review R16).
  The model reproduces the first loop's 81% overshoot and 7 rings at KI_WIDE = 8 LSB.  At 2 LSB
  with the wide step of 8k units, a band search leaving 8 to 11 MHz timed out in WIDE in 1 of 66
  model cold starts at tt (3 at ss), and the logic's own behavioural test saw the same limit
  (~10 MHz within 4096 cycles).  Fix: KI_WIDE = 2 LSB with the wide half-step min(8k, 59)
  (step 16k): 28% overshoot, one ring, no time-out in 66 cases at any corner (model, typed-in
  parameters, model/r16.py).
- **The model's trim took every `early = 1` for a reversal**: its previous decision was never
  stored.  The cocotb bench found it (case trim_early_past_blanking, cycle 6911: model in
  TRIM_DN, RTL in TRIM_UP).  Fix: the mirror keeps the previous decision; and it now clears
  cal_done at SETTLE, SEARCH and FAIL, as the RTL and the logic's contract do.
- **Random jitter 1.80 ps at tt against 1.5** (model estimate from schematic noise runs): the
  bias block's noise, copied x90 by the DCO's tail mirror, with the tail's pushing of
  -31.5 MHz/mA (benches/dco_noise_push.sp).  Fix: an RC low-pass between the tail diode and
  the tail gate in spice/dco_core.sp (see the README's results for the figure after it).
- **A 200 um div32 route on the last TSPC inverter** slowed div to 3.9 mV/ps at the detector
  and moved its threshold by -66 ps.  Fix: the detector placed beside the divider (~40 um).
- **The DCO bench read a P step of 47 kHz where there was none** (design review R13).  Two
  causes besides the drift the review named: at ngspice's default reltol (1e-3) with bypass,
  2.5 ns windows wandered +-15 to 30 kHz and the tank read 310 ppm low against reltol 1e-4
  without bypass; and `.meas` rounds absolute crossing times near 50 ns to 10 fs, 13 kHz a
  window.  Fix: benches/dco_tune.sp at reltol 1e-4, no bypass, I held during twelve 3.5 ns P
  windows (six with phi = plo as the zero control), a binomial drift-cancelling sum, and each
  window timed as a TRIG/TARG difference: the zero control reads -0.16 / 0.80 / -0.08 kHz
  (tt / ss / ff) and the unit agrees with the C-V unit bench within 0.8 to 2.4% once that bench
  is run at the tank's own common mode (1.17 / 1.05 / 1.28 V, not 0.9 V).
- **The narrow step under mismatch** (design review R18).  Groups built from 2^g minimum units
  carried the mismatch of 4 x 2^g devices; with the old bank the trim picked k = 4 in all 30
  samples at tt and the step read 124.8 to 140.6 kHz (benches/pstep_mm.sp).  Fix (third
  attempt): difference cells on a 0.5 um reference, groups 0 to 3 one cell each, groups 4 to
  6 of 2, 4 and 8 cells of 280 nm, a 2.95 um MIM pair keeping the bank's load on the tank;
  and the trim's target moved from 140 to 150 kHz, the middle of the row (the ff unit of
  30.84 kHz had sat 1% under the 4/5 boundary of k).
- **Mismatch samples that were all alike**: the header's `.option seed` resets the generator,
  so re-drawing with mc_source gave 30 equal samples.  Fix: 30 instances of one sample
  subcircuit in one run (benches/pstep_mm.sp, benches/fine_unit_mm.sp as control loops).
- **The transistor run slewed -2.35 ps a cycle before its step** (tt): the DCO still crept
  ~+1 MHz between 12 and 28 ns, so the integral code read at 28 ns was off.  Fix: the code
  read after the ~60 ns threshold search (benches/loop_tran.sp), and the correction judged
  against the run's own course (dunestrobe/loop.step_judge), which failed the slewing run.
- **The loop fit's control read 17% of a 20-unit P step.**  Fix: a 40-unit step and settling
  to 24 ns (benches/loop_fit.sp).
- **A rebuild of the d_cosim library crashed two running loop decks** (the file was
  overwritten in place).  Fix: `make rtl` installs it on a new inode, and the loop bench copies
  it into each run folder.
- **`linearize` fills zeros past the end of a self-stopped run**, and the tie check read
  them as moved lines.  Fix: the check cuts at the run's end.
- **`>` in a `let` line of ngspice's control language is a file redirect.**  Fix: `gt`.
- **The transistor run read its DCO 85 MHz low (tt) and 39 MHz low (ss) and stopped** ("the I
  code the DCO needs lies outside the buffered lines"), once the DCO had its tail-gate RC
  filter.  Cause: ngspice's device bypass in benches/loop_tran.sp; with it the whole IP's top
  level ran the filtered tail gate at 0.887 V, not 0.779 V: ~4 mA more tail current, 1.56 V
  peak on the tank, not 1.07 (a 40 ns run of the top level with every line tied, tt, with and
  without bypass).  Fix: no bypass in that deck (~9% more CPU).  The same artefact likely made
  the -41 kHz a cycle drift of the earlier runs (the filtered node relaxing).
- **The loop bench's transistor run corrected at half the model's rate** (model_error_pct
  54.7): its bank was tied to the wide codes of an older rule (88 / 48) while the logic and the
  model stepped 108 / 28.  Fix: the bench passes the wide half-step (hw) to the deck and writes
  the ties from dunestrobe.dco.wide_codes, the one place the codes are computed.
- **A check band's three windows wandered by 51 ppm and the band table failed** (blocks, tt,
  band 26, CI run of 2026-12-22: 3.16803, 3.16819, 3.16814 GHz, no clean ratio).  Fix:
  dunestrobe.dco.settled_f extrapolates only a geometric settling and takes a wander within
  150 ppm (0.05 coarse LSB) as settled.
- **The loop fit's control failed at ff** (plo read twice: -367 kHz, 16% of the 2.33 MHz wide
  step, band 43): its 3 ns windows of 6 cycles caught the DCO's +-0.2 MHz wander.  Fix:
  5 ns windows of 11 cycles from 0.8 ns after each change (benches/loop_fit.sp): -32 / -5 /
  -75 kHz at tt / ss / ff.
- **model_match read 25.6% at tt and 28.8% at ss** once the transistor run started right: the
  run's DCO sat +151 / +70 kHz off 3.2 GHz at the base code before the step (its start reads
  the frequency over one 3 ns window), so it recovered at ~3.0 ps a cycle where the centred
  model took ~3.7.  Fix: the model starts with its DCO as far off as the run's, measured over
  the cycles before the step (dunestrobe.loop.centre_offset): 19.4 / 8.9 / 15.7% at tt / ss /
  ff (single-bench loop runs, 2026-12-22, 14:31 UTC).  The start's own reading is left as it is: the run still holds its limit cycle.
- **model_match read 21.2% at tt and 49.4% at ff** once the DCO's files took the wire-load
  rule (single-bench loop runs of 2026-12-22, 15:15 UTC): the transistor run's DCO creeps
  (+18 kHz a reference cycle at tt, +38 at ff, -3 at ss), because the tail gate's RC filter
  (spice/dco_core.sp) starts at its DC point and relaxes over ~1 us once the tank swings (a
  320 ns run of the top level with every line tied at ff: +75 kHz per 20 ns, the gate -43 uV
  per 20 ns).  The loop fights the creep, so at ff the run recovered at 1.4 to 2.0 ps a cycle.
  Fix, in part: the model of the run's case creeps as the run did (a linear term in
  dunestrobe.loop.centre_offset over the cycles before the step): tt 2.7, ss 8.0, ff 27.3%
  from the same runs' records.  At ff the post-step courses agree within 1.3 ps; the run's
  first edges take the other limit-cycle parity, which moves the pre-step line the figure is
  taken from.  Still open (signoff/pending): the run started with the tail gate at its
  oscillating equilibrium.
- **The coarse bank's fault patch stopped applying** once the bank's wire-load comments changed
  (its context lines were the old ones; `patch --dry-run` failed the hunk).  Fix: the patch
  made again from the edited file with the same change (every unit's drain/source feed on vss);
  the fault run of signoff/coarse_bank.toml catches it at ff (ratio 1.964 < 2).
- **The transistor run's DCO crept, and model_match read 27.3% at ff** (CI-4): the root of the
  entry above.  Scratch runs of the top level with every line tied (100 ns, tt and ff,
  2026-12-22) showed the tail gate 3.2 to 3.4 mV above the diode after start-up, the DCO
  creeping +1.6 (tt) and +3.8 kHz/ns (ff), and 3.5 / 6.0 MHz below where it settles.  Fix: a
  bench element (benches/dco_settled.inc) holds the tail gate at the diode's voltage until
  12 ns, in the transistor run, the loop fit and the DCO bench (benches/dco_tune.sp); the
  circuit is unchanged.  Single-bench loop runs: creep +0.3 kHz a cycle at ff, -1.5 at tt;
  model_error_pct 9.4 at ff and 12.9 at tt (2.7 before: the figure moves with the limit
  cycle's course, and stays under 20).  Released at 4 or 6 ns instead, the tail gate was left
  0.3 / 0.1 mV off (the amplitude still growing).
- **The DCO bench failed at ss after its step was coarsened** (blocks, single-bench run of
  2026-12-22): its new source for the step, vpar3, took a name the deck already used
  ("device already exists").  Fix: par11.
- **A half-step twin of the transistor run stopped at its start** (ff, 3.125 ps, by hand):
  "the I code the DCO needs lies outside the buffered lines".  The twin kept the 6.25 ps
  run's integral preset, but trap's offset differs by ~990 ppm (3.2 MHz, ~210 LSB) between the
  two steps, beyond the +-192 LSB the run's buffered lines allow.  Fix: the twin's preset moved
  by trap's offset (2978; the first try moved it the wrong way, 2556).
- **A coarser step did not make the transistor run cheaper** (R17): at 8.33 ps the run took
  783 s of CPU against 734 s at 6.25 ps (ff, by hand; same course).  Its steps are set by the
  edges of the dividers, detector and logic, not by tmax; 6.25 ps stays.  The CPU came instead
  from the DCO bench (T/100 and a 14 ns start once the tail gate is settled: 329 -> ~150 s a
  corner), the check bands (T/100 with trap's term taken out: ~60 -> ~28 s each), the divider
  (20 ns and 4 periods: 48 -> 24 s) and the loop fit (16 ns start: 65 -> 37 s).
- **model_match read 22.6% at ss once the tail gate started settled** (single-bench loop run,
  2026-12-22; CI-4: 8.0): the fifth recorded attempt at this row fixed ff (27.3 -> 9.4) and
  moved ss over.  The run starts at the threshold its probes read (36.2 ps), 7.7 ps above the
  one its own loop shows (28.5); its first decision goes the other way from the model's, it
  slews for five edges instead of three, and the pre-step line (edges 3 to 11) carries that
  slew.  Scratch runs at ss (band 42's lines, 100 ns) with the tail gate released at 12, 20 or
  30 ns all creep -0.23 kHz/ns after the release, so the release time is not the cause.
  Still open (signoff/pending): why the probes' threshold sits above the loop's (tt 5.0, ss
  7.7, ff 1.1 ps).

## The coarse bank drawn (layout/coarse_bank.py)
- **The first gdstk drawing had via1 cuts too close to their met1 edge** (Magic's full rules,
  by hand on the unit cell): the feeds' heads are 0.25 um of met1 over a 0.15 um cut.  Fix: a
  0.35 um landing at each track.  Magic's DRC of a subcell also flagged cuts whose met2 lies
  in the parent (the channel's tracks): the checks run on the flattened layout, as signoff's
  do.
- **A via4 array sat 0.1 um inside its met5 strap's end** (met5.3): the cuts were centred in
  the rail's full 3 um.  Fix: the array's box inset by met5's 0.31 um enclosure.
- **The na wire ran 0.26 um beside MIM_p's bottom plate instead of onto it** (met3.2, capm.11:
  126 errors): it was placed from the feed's head, not from the plate.  Fix: the wire is the
  mirror image of nb's about the switch's centre line, and overlaps the plate.
- **Bank on_off_ratio on the drawn bank: 1.69 (tt) on the first drawing, against 2.0** (bank
  bench on Magic's extraction by hand, 2026-12-22; the schematic without wire loads reads
  2.43).  The extraction adds, a unit, 8.7 fF between na and nb (5.8 fF from the li stripes
  of the ten fingers, 2.9 fF from their met1: measured by drawing each short in a scratch
  copy), 4 to 5 fF from the gate's li and poly to each side, and 3 to 5 fF from each side to
  the substrate; the tank rails added 96 fF between outp and outn where the met5 straps of one
  side crossed the rails of the other, and ~1.2 fF a unit from the MIM top plates' met4
  straps over the line channel.
  - Attempt 2 (this layout): the two sides' rails as combs that never cross (outn's from the
    left, outp's from the right, met4 under met5), 1 um top-plate straps, na's feed of five
    legs so that its wire to MIM_p is the mirror of nb's to MIM_n: outp-outn 96 -> ~0, ratio
    1.77 / 1.67 / 1.87 at tt / ff / ss (signoff sim of the bank bench at each corner).
  - Attempt 3: narrower switches, each drawn and checked in a scratch copy (DRC and LVS
    clean, bank bench on Magic's extraction at each corner), tt / ff / ss: W 70 1.94 / 1.83 /
    2.06, W 60 2.06 / 1.93 / 2.19, W 50 2.22 / 2.07 / 2.36.  A first try of these moved the
    switch without its MIMs' wires, which left the feeds unconnected (LVS failed, and the
    ratios it read were wrong); the MIMs now sit at fixed heights about the unit's centre line.
    Kept: W 50 (ten fingers of 5 um), the row met with 3.6% to spare at ff.  The price is the
    on-state Q: the bank's all-on Q reads 26.4 / 47.1 / 13.9 (tt / ff / ss) against 50.0 /
    94.0 / 25.8 at W 90 (signoff/pending: coarse_q_ss).  A wider MIM raises the ratio
    (1 + C_MIM / C_off-side) without that price, but doubles the bank's capacitance, which the
    coil and the DCO's range are not sized for.
- **The fixed MIM pair moved twice with the drawn bank** (spice/dco.sp): at W 90 the
  extracted bank reads 1042 fF all off against 724 fF for the schematic with its wire loads,
  and the pair went from 11.85 to 7.9 um (blocks bench at tt: 3.509 .. 2.958 GHz); at W 50 the
  bank reads 829 fF all off, and the pair went to 10.7 um.
- **The ISF's control kick failed at tt on the drawn bank** (CI-10, 2026-12-22: the blocks
  bench stopped at tt; every row it feeds at tt gave no value): the zero-charge kick read
  -63 fs against the 45 fs it may (8% of the largest shift) in the centre band, 25.  Three
  control kicks by hand read -63 / -36 / -5 fs: the DCO still settling from the push step's
  end, 3.8 ns before, with a ~6 ns tail at this band (bands 24, 26, 27 read 12, 9, 14 fs).
  Fix: the control and the kicks start 8.3 ns after window C, not 1.3 (benches/dco_isf.sp):
  -26 fs at band 25, -7 fs at band 27.
- **model_match moved with the drawn bank** (CI-11): 22.9 / 17.5 / 8.8% at tt / ss / ff on the
  extracted bank against 12.9 / 22.6 / 9.4 on the schematic (CI-6); the worst corner moved
  from ss to tt.  At tt the run starts at its probes' threshold, 17.8 ps, 6.1 ps above the one
  its own loop shows (11.7 ps), as at ss before: the figure follows the start's offset, not a
  change in the loop (the step was seen at -18.6 ps and moved back 21.9 ps in 4 cycles).
  The row stays in signoff/pending.
- **`make layout` first fed the project's netlist back into itself** (by hand, 2026-12-22):
  with `extracted =` in signoff/coarse_bank.toml too, `signoff extract` wrote that netlist,
  not Magic's, so the finger merge had no Magic netlist to start from.  Fix: only the loop's
  configuration names the project's netlist; the bank's own configuration simulates Magic's
  netlist, which `signoff extract` then writes.
- **The DCO bench's probes of one unit a bit found no nets** (Magic's netlist, by hand): Magic
  names only the nets netgen matched one to one, and the 2^k units of a bit are alike.  Fix:
  the units' nodes are named at the bank's level in the schematic (gi<k>_<j>, na, nb), and the
  project's netlist gives one unit of each bit those names (dunestrobe/extraction.py, probes).

## Repairs of the calibrated loop's review (R22, R23, R29) and the crossings of the corners

- **div32 on one net slowed the detector's edge and gave a wrong sign at -0.01 ps** (design
  review R22; blocks bench, CI-4 to CI-11: bbpd_sweep_errors = 1 at tt and ff).  The last TSPC
  stage's output inverter drove the detector's ~15 fF, and the logic's ~200 um branch and its
  counter's clock pins hung on the same net in the product but in no bench: 16 mV/ps at the
  detector's pin, where the latch's ~0.2 mV memory of its last decision is 0.01 to 0.02 ps.
  Fix: two kit drivers from the last stage (spice/divider.sp, div32_drivers): clkbuf_8 on the
  detector's 40 um route, clkbuf_4 on the logic's 200 um route and its 26 dfrtp_1 clock pins
  (46.5 fF, the kit's tt Liberty); every bench that holds the divider, the top level or the
  detector's stand-in carries both branches.  The detector bench then read 40.7 / 28.9 /
  50.5 mV/ps and no wrong sign down to +-0.01 ps at tt / ss / ff (benches/bbpd.sp by hand,
  2026-12-23, schematic).  A hand run with the logic's branch joined to the detector's driver
  read 7.5 mV/ps and a wrong sign at +0.01 ps: that slip is the fault div32_one_driver.
- **The transistor run's threshold probes sat 4.7 ps (tt) and 7.0 ps (ss) above the threshold
  its own loop holds** (loop bench, single-bench runs, 2026-12-23).  The detector's threshold
  depends on what its inputs did while ref was low (threshold-only runs at tt: ref low 1.7 ns
  before the edge 24.8 ps, 5 ns 25.7, 9.7 ns 26.0, from a DC start 35.0, div held high for
  the first 2 ns of the low phase ~32.3), and each probe held div high 3 ns where the divided
  clock stays high 5 ns.  Fix: the probes are 5 ns less 40 ps wide, as the reference, and read
  5.5 ns on (benches/loop_tran.sp; no simulated time added): the probes then sat -0.5 ps (tt)
  and +0.8 ps (ff) from the loop, and the detector bench's threshold within 1 ps of the loop's
  bracket at every corner.  Ruled out at tt: the step (24.82 at 6.25 ps against 24.81 at 2 ps),
  the loop deck's options, the reference's stand-in, the driver's input edge.  Not traced:
  which node of the latch carries the memory (likely the tail node recharging through the
  input pair during reset).  The detector bench keeps 1.7 ns (5 ns costs ~57% more CPU and is
  no nearer the loop).
- **model_match's pre-step line took the limit cycle's phase for a slope** (design review R29;
  sixth recorded attempt).  The figure took each course against a line through its own nine
  pre-step edges, which hold a three-to-four-cycle limit cycle: the model run against itself
  from 17 starts (136 pairs: the same loop, only the limit cycle's phase differing) read a
  median of 16.7 / 17.4 / 17.0% and up to 43.7 / 37.9 / 47.2% at tt / ss / ff (model, each
  corner's parameters from the loop bench).  The choice: a 20 ps step puts the divided edge far
  outside wide gear's limit cycle, every decision goes one way and the phase slews back at a
  rate set by the wide P step, the integral's ramp and the DCO's gain; back in the limit cycle,
  its phase is the pattern's, not the step's.  So model_error_pct is now the model's rate of
  return against the run's (dunestrobe/loop.py, recovery_rate: the deviation from the flat mean
  of the nine pre-step edges, its least-squares slope over stepped edges 1 to the first edge
  back within a quarter of the step), and the line measure is printed beside it
  (model_error_line_pct).  On the same model pairs the rate reads a median of 1.3 / 0.0 / 2.5%
  and at most 4.8 / 1.5 / 5.1%; a P unit x0.8 or x1.25 reads 13 to 27%, x0.5 or x2 45 to 90%.
  It does not see the loop's delays (the P bank lag or the divider delay x0.5 or x2 reads 0 to
  5%): R1's P bank bench and the jitter-transfer rows hold those.  On the committed circuit's
  records (bd2eca2, drawn bank, loop bench copies by hand): rate 8.1 / 1.6 / 5.4% against the
  line's 22.9 / 17.5 / 8.8% (flat means 12.0 / 13.4 / 8.5, raw 12.1 / 13.1 / 8.4).  With the
  two drivers and the probes' fix (single-bench loop runs, 2026-12-23): rate 0.30 / 0.94 /
  2.70%, line 8.45 / 27.8 / 0.85%.  What remains between run and model: the model slews 1.6 to
  8% slower on the older records; the run's divided edge moves 0.10 to 0.32 ps a cycle more
  during the slew than its 32 DCO periods account for (not traced: kickback on div32 near its
  edge, or the divider's delay moving with the tank).
- **model_match could not tell a right model from a wrong one** (design review R35; seventh
  recorded attempt).  The rate of return read 0.05 / 1.06 / 1.18% at tt / ss / ff on CI-30's
  records with the P bank's lag x3 or x0, at most 1.46% with the divider's delay x3: it sees the
  wide step and the integral's ramp, not the delays or the detector.  The measure now replays
  the transistor run's own decision at every edge through the model's plant and logic
  (model.loop.simulate's `decisions`; bench_loop.model_replay), from the run's first error with
  the run's DCO offset and creep, and compares the phase's step from edge to edge with the
  run's.  The difference is resolved by least squares onto the replay's sensitivities to three
  of the plant's parameters (loop.replay_fit): the P unit, the P bank's delay at the divided
  clock (div_delay + pbank_lag: the run's P changes see only their sum; the I changes that
  would part them are ~1% of the P step) and the I gain, each read as the model's error
  against the value the run's course shows ((model - run) / run, with its standard error).  The
  detector is read on its own: the share of the run's edges at which the model's detector, at
  its threshold, decides otherwise than the run's (loop.decisions_apart_pct).
  model_error_pct is the largest of the four (loop.replay_error_pct).  Printed beside it:
  each part and its standard error (model_p_unit_err_pct, model_p_delay_err_pct,
  model_i_gain_err_pct, *_sd_pct), the replay's rms step difference (model_replay_rms_ps,
  0.18 / 0.20 / 0.26 ps), the model's own closed course against the run's
  (model_closed_rms_ps, 2.24 / 1.17 / 1.87 ps), the rate of return as
  model_recovery_error_pct (0.05 / 1.06 / 1.18%) and R29's line measure.
  CI-30's records (replayed through the bench's post-processing by a script on the read-only
  folders, not a bench run): **20.9 / 8.6 / 25.0%** at tt / ss / ff.  P unit -1.6 / -1.4 /
  -3.9% (sd 1.6 / 1.7 / 2.3), P delay +3.9 / +0.8 / +1.4% (sd 7.8 / 6.1 / 15.0), I gain
  +20.9 / -8.6 / +25.0% (sd 16.7 / 13.6 / 29.0), decisions apart 7.7 / 3.8 / 7.7% (2 / 1 / 2
  of 26 edges).  tt and ff miss 20% on the I gain's part, which the run's 25 cycles read no
  better than +-15 to 30%: the row stays in `signoff/pending` with its figure.  The I gain
  must stay in the figure: in the model (model/figures.py corner_figures on CI-30's
  model_params.json, the I LSB of every band x2 about its 3.2 GHz code) x2 fails lock at tt and
  ss (lock_time 400 us, the cap; jtf_peak 1.05 dB), x0.5 takes ss's lock time from 123 to
  177 us, over 150.  Next: a step run long enough, or a second step of the other sign, to read
  the I gain within the limit.
  The wrong models (each on each corner's record; the figure, then the part the change moves):

  | wrong model       | tt figure (part)  | ss figure (part)  | ff figure (part)  |
  |-------------------|-------------------|-------------------|-------------------|
  | as landed         | 20.9              | 8.6               | 25.0              |
  | P bank lag x2     | 49.3 (+49.3)      | 46.5 (+46.5)      | 45.3 (+45.3)      |
  | P bank lag x0.5   | 20.9 (-18.6)      | 21.8 (-21.8)      | 25.0 (-19.9)      |
  | divider delay x2  | 64.1 (+64.1)      | 56.9 (+56.9)      | 64.8 (+64.8)      |
  | divider delay x0.5| 26.1 (-26.1)      | 27.2 (-27.2)      | 29.3 (-29.3)      |
  | P unit x2         | 97.4 (+97.4)      | 97.4 (+97.4)      | 93.2 (+93.2)      |
  | P unit x0.5       | 50.9 (-50.9)      | 50.7 (-50.7)      | 52.1 (-52.1)      |
  | I gain x2         | 141.8 (+141.8)    | 82.8 (+82.8)      | 150.0 (+150.0)    |
  | I gain x0.5       | 39.5 (-39.5)      | 54.3 (-54.3)      | 37.5 (-37.5)      |
  | threshold +5 ps   | 46.2 (46.2 apart) | 46.2 (46.2 apart) | 42.3 (42.3 apart) |
  | threshold -5 ps   | 38.5 (38.5 apart) | 34.6 (34.6 apart) | 38.5 (38.5 apart) |

  Every wrong model moves its own part past 20% except the lag x0.5 at tt (-18.6) and ff
  (-19.9); those two move no row beyond its margin in the model (tt / ff, landed -> lag x0.5:
  pstep 143.4 -> 143.4 / 142.3 -> 142.3 kHz, dj 0.467 -> 0.466 / 0.469 -> 0.469 ps, jtf_bw
  6.82 -> 6.75 / 6.76 -> 6.73 MHz, jtf_peak 0.548 -> 0.545 / 0.550 -> 0.548 dB, lock_time
  121.2 -> 121.2 / 110.8 -> 110.8 us).  Nor do the lag or divider delay x2 or the threshold
  +-5 ps (jtf_bw at most +0.29 MHz, dj at most +0.003 ps, lock_time unchanged within 2 us):
  the delays at x2 do not set dj, the jitter transfer or the lock time on these parameters,
  though the figure now sees them.  The P unit x2 takes pstep to 178 / 178 / 180 kHz (limit
  180) and x0.5 fails lock at tt and ss (ff: lock_time 206 us); the rate of return saw the P unit (41 to 91%) and not
  the rest (0.03 to 5.3%).  Tests: tests/test_model_match.py (known answers: the model's own
  course reads 0, a "run" with the P delay, P unit or I gain x1.25 reads -20.0% on that part
  and 0 on the others; CI-30's three figures; the wrong-model table; garbled or missing
  records and parameters fail).
- **The drawn bank's metal carried no resistance in any bench** (design review R23, R33).  The
  extraction is capacitance only.  Fix: the rails and spines weighted by the square of their
  share of the current, fed at mid-spine (dunestrobe/metal.py, from the layout script's own
  geometry and the kit's Magic sheet resistances): 0.873 ohm differential at typical (0.383
  outn, 0.490 outp; 1.572 with the feed at the spine's end; squares end to end would overstate
  it ~3.7 times), a side taking half as the kit's met4 resistor model in spice/dco.sp
  (bank_metal), checked by an RC ladder of the combs in .ac (benches/bank_rails_ac.sp: ladder
  over lumped 0.996 / 0.999 / 0.985).  It costs the DCO: at ss band 63, I max, the start-up
  loop gain fell from 1.40 to 1.18 and the settled amplitude from 0.57 to 0.39 V differential
  peak; the bank's all-on Q reads 14.2 / 7.7 / 25.5 with its metal against 26.1 / 13.9 / 46.3
  without (bank bench by hand on the project's extraction).  Widening and stacking the rails
  (4 um met4 + met5 rails, 8 um spines) would bring the metal to ~0.24 ohm (estimate from the
  same calculation); it needs the layout's DRC and LVS again and was not done.  On the way:
  outp's feed first sat on the wrong edge of its spine (0.897 ohm), caught by a count by hand,
  now a test; a 0.5 mA start kick left ss band 63 still growing at 12 ns (0.22 V against 0.39
  V settled), so the amplitude deck kicks 2 mA and runs 18 ns at band 63; ngspice ignores the
  kit's `tref` on the metal models (its temperature term then counts from 27 C, not 30 C:
  ~1% at tt).
- **The divider bench read div_ok = 0 at ff with every edge there** (benches/divider.sp by hand
  at 2.96 GHz, 0.89 V, 2026-12-23): its edge count, a mean times a length, came out a hair
  above 6, and `cnt > nc + 2` was true.  Fix: the counts are rounded to whole numbers.
- **The crossings' first trial read four wrong signs at ss_cold that were the search's**: the
  old detector deck's +-200 ps search put the threshold at its bound (199.99 ps); the deck now
  searches -100 .. 300 ps and stops with an error at a bound.  Ten buffer samples a crossing
  hid the buffer's miss at ss_cold (lowest 47.79%, 46.64% with 30): the target takes 30, as the
  row does.  The blocks bench's divider runs on an ideal 50 uA tail and can't see the bias's
  spread: at the crossings the divider takes its tail from that crossing's bias run.
- **The output buffer stopped at ss_cold** (ss devices and passives, 1.71 V, -40 C; `make
  crossings`, 2026-12-23): at 0.85 V peak differential 15 of 30 samples gave no rail-to-rail
  clock and the rest read 29.1 to 62.5% (46.64% at best with 1.0 V); the divider's copy (#div)
  stopped at 3.8 GHz there on its own bias.  Without mismatch it read 43.3%: stage 2 swung a2
  only 0.14 to 1.49 V, too weak to drive the output stage and overturn the cross-coupled pair,
  whose hysteresis and mismatch then set the edges.  Fix (spice/cml2cmos.sp): stages 1 and 2 at
  Wn 4 / Wp 8.8, the pair at 3/8 of stage 2 (1.5 / 3.3), the output's Wp 9.8 (P/N 2.45, which
  centres the duty's ~2% fall from 125 to -40 C), coupling MIM 8 x 8 um (~0.9 of the input
  reaches stage 1).  Attempts before it (30 samples each): the stages alone read 47.80% at best
  at ss_cold and up to 51.86% hot; the pair at 1.5 / 3.3 47.72%; the output's Wp 9.8 48.13%
  with 54.01% at 0.7 V.  LVT NMOS in stages 1 and 2 narrowed the spread (47.88 .. 49.10%, 9
  samples) but lowered the centre and widened the cold-to-hot gap: not adopted.  After it:
  48.23 .. 49.98% at ss_cold at 0.85 V, 48.11 .. 50.52% at 0.78 V (the DCO's amplitude there in
  the band that holds 3.2 GHz, I at max), 47.85 .. 52.08% at 0.70 V; #div divides 3.8 GHz at
  every crossing.  Cost: +0.81 mW at tt (#out 2.07 mW, #div 1.08 mW, divider bench).  The row
  duty_ss_cold holds the case in CI.
- **CI took 31.3 minutes and 147.6 minutes of CPU** (CI-15, 2026-12-23), over 25 and 120: the
  transistor run grew ~60% a corner (more time points, 9 712 rejected against 3 931 in a run
  before the buffer's mend), each deck read ~40% more CPU under CI's load than alone (the DCO
  bench 247 against 174 s at tt), and the repairs added ~400 s of decks.  Tried: signoff at 6
  bench runs at once with 2 decks a bench (CI-16): 31.6 minutes and 9086 s, no gain, not kept.
  Fixed: the next section (CI-19: 11.7 minutes, 4521 s).

## CI within its budget (design review R17)

- **ngspice ran the loop's two XSPICE decks at trtol 1**: with any XSPICE device in the
  circuit, ngspice lowers the truncation-error tolerance trtol from its default 7 to 1 (its
  log: "Reducing trtol to 1 for xspice 'A' devices"), so the transistor run
  (benches/loop_tran.sp) and the settling run (benches/loop_settle.sp), which hold the logic in
  d_cosim, took steps that no other deck takes, the detector's own bench (benches/bbpd.sp, no
  XSPICE) included: the transistor run at tt 67 362 time points, 9 712 of them rejected.  Fix:
  `set xtrtol=7` in both decks (ngspice's control variable that overrides the lowering), and
  KLU in the transistor run.  Four twins of the same tt transistor run (one start, loop bench
  of 2026-12-23, extracted, run side by side by hand): Sparse at trtol 1 806 s of CPU; KLU 632
  s; trtol 7 676 s (53 399 points, 1 rejected); both 497 s.  Their courses: step seen -18.52 /
  -18.57 / -18.62 / -18.63 ps, moved back 16.71 / 18.88 / 17.83 / 17.66 ps, back in 5 cycles
  each, pre-step pp 2.91 / 3.03 / 2.92 / 2.93 ps, the loop's own threshold 25.98 / 24.92 /
  25.77 / 25.32 ps (a bang-bang's course moves by a ps with any change of rounding).  The
  settling run at trtol 7: 202 s against 255 s, the lock flag up at the same 10.34 us, the same
  overshoot (28.1 against 27.7%), and its hold 0.42 ps pp against 2.64 ps at trtol 1, where the
  model's noiseless limit cycle reads 0.43 ps (R28's gap; the cause of trtol 1's larger hold is
  not traced: the row settle_hold_vs_model stays open for issue 14's part 4).
- **The transistor run spent ~80 of its ~356 simulated ns on its own threshold search**, six
  probe edges with the logic in reset, which had read within 0.3 to 2.4 ps of the detector
  bench since the probes took the reference's 5 ns width (CI-15).  It was there to let the DCO
  settle before its code was read; since benches/dco_settled.inc holds the tail gate settled
  until 12 ns, the DCO runs at its steady frequency from ~15 ns.  Fix: the run starts at the
  detector bench's threshold (the loop bench's threshold-only run, passed as xth0, nth = 0)
  and reads the DCO's code over 15 .. 18 ns; the search stays in the deck for a run by hand
  (nth > 0).  The same tt case with KLU and trtol 7: 43 933 time points, the course -18.51 ps
  seen, 16.54 moved back, back in 5 cycles, pre-step pp 2.90 ps, locked.
- **The same deck read ~40% more CPU under CI's load**: signoff starts the benches of all three
  corners at once, and the blocks bench's three decks at a time and the loop bench's two put
  ~15 ngspice processes on 8 cores.  benches/dco_band.sp at tt (band 25) read 28.7 s alone,
  33.0 s as one of 8 at once and 39.6 s as one of 12 (the small divider deck 25.1, 25.6 and
  26.1 s).  Fix: every deck that the project's benches run holds one of as many slots as the
  machine has cores (dunestrobe.spice.ngspice_slot, a flock on a lock file in
  build/ngspice_slots; $DUNESTROBE_SLOTS sets the count); signoff's own runs of the buffer deck
  are outside it.
- **Smaller cuts**: the buffer deck at T/100 (3.1 ps), not T/200: the duty at tt / ss / ff
  reads 50.141 / 51.258 / 49.313% against 50.150 / 51.261 / 49.325% (one nominal run each, by
  hand) in 2.2 s against ~4 s a sample; KLU in the divider (35 s against 43 s at 3.2 GHz) and
  detector decks (72 against 80 s for the threshold-only run), each with the same printed
  figures.  Not kept: KLU in the output buffer's deck (6.8 against 5.3 s) and in the loop's fit
  (benches/loop_fit.sp, which runs with device bypass: 39 against 43 s, but its windows read
  20 to 26 ppm higher, its wide step 0.6% lower and its control -14.1 kHz against -4.7).
- **Result**: CI-19 (`.ci/run` in a fresh clone of commit 69afa8b, 2026-12-23): 11.7 minutes
  and 4521 s of CPU (CI-15: 31.3 and 8854); the blocks bench 755 / 559 / 555 s and the loop
  bench 725 / 650 / 771 s at tt / ss / ff; the blocks bench's figures as in CI-15, the loop
  bench's moved with the new start and the buffer's duty by under 0.01% with its step
  (README's results, marked against CI-15).  CI-20, the same code an hour later: 15.3 minutes
  and 5801 s, every figure the same, each deck ~30% slower (the machine's day, nothing else
  running): the budget holds with ~20% of CPU to spare on such a day.

## A lock flag that tells the truth, and the model's jitter figures (design review R20, R21, R25 to R28, R30 to R34)

- **A large frequency jump after lock was never flagged, and tracked periodic jitter kept the
  flag down (R20, R21, R30 to R32).**  Cause: runs of equal decisions alone can't tell a fast
  slip (runs of 1.6 GHz/df, under R_LOSS = 32 for df > 50 MHz) from tracking (a 5 ps pp
  sinusoid at 3 MHz gives runs of ~16, as a +100 MHz slip does), so R_LOCK = 8 held the flag
  down under one and R_LOSS let the other through.  Fix: the lock detector's windows (256
  decisions) each count div32's edges; lock needs two good windows (count within +-2 of 256,
  no run over 32), a bad count is a loss, WIDE leaves only on that lock and its time-out counts
  without it (docs/logic.md, "Lock and loss of lock").  Cost: 246 kit cells (2262 um2) for the
  detector against 131 (1306 um2) before, 35 (490 um2) for the watchdog (Yosys, each block
  alone).  Results: the model's 14 step cases (DCO +-1, +-10, +-60, +-300 MHz, reference
  +-1.5, +-2, +-10%) pass criteria (1) to (4) at tt, ss and ff on the typed-in parameters
  (tests/test_logic.py) and on each corner's run (the blocks bench's lkstep_* figures), lock
  down within 33 to 304 cycles; the Icarus bench `tb_lock_freq` passes its 15 cases (lock down
  within 279 cycles, worst span with the flag up 0.5 ppm); the 36 periodic-jitter cold starts
  of the model (2 and 5 ps pp at 1 to 10 MHz, three corners) all lock within 150 us with no
  fall over 4096 cycles after (longest run 25).  The cold-start lock time rose by the longer
  windows: worst of 34 cases 118.4 / 118.2 / 113.2 us at tt / ss / ff on the typed-in
  parameters (109.4 / 109.2 / 103.0 before).
- **The flag rose while the 1000 cycles before it still held the trim (criterion (2)).**  With
  one masked window after NARROW's entry the flag rose 769 cycles after the trim's last forced
  code (B - G runs the DCO 440 to 630 ppm fast), so the span ending at the rise read 100.4 to
  143.5 ppm: 4 of the 14 model cases missed at tt and ss, 8 at ff; the Icarus cases read 79 to
  96 ppm, and 106.8 ppm with an ff-like P unit.  Fix: the sequencer masks the lock detector
  over NARROW's first 511 edges (two windows), so the flag rises 1024 edges after the entry at
  the soonest; every case then reads under 1 ppm, for 2.56 us more lock time.
- **The lock pin held through a stopped reference (R34).**  Cause: with no reference edges the
  reference domain has no clock.  Fix: a watchdog in the div32 domain (rtl/ref_watchdog.sv)
  gates the pin 19 div32 edges after the last reference edge and holds it down until the
  reference domain has acted on the gap (the third edge after it): SEARCH and RECOUNT search
  anew, WIDE to NARROW go to WIDE.  `tb_ref_gap` (gaps of 1 us, 10 us and 1 ms in every
  state) passes.
- **The watchdog saw a stopped reference while the reference ran.**  Cause: the div32 domain
  took a flop that toggled at every reference edge on div32's rising edge; in lock that edge
  sits at the reference edge and dithers across it (1 ps threshold at ff; in the settling run
  at tt the two edges fell in one time step in ~40% of cycles), so two toggles fell between
  two samples and none in the next, the counter reached WD_N, and the core acted on a gap
  that was not there (the logic bench's cold start at ff; the settling run's flag 7.8 us late,
  28.35 against the model's 20.57 us).  Fix: the flop toggles at every second reference edge,
  so each change holds two reference periods, longer than any div32 period, and is sampled
  whatever its phase; `tb_ref_watchdog_dither` (div32 +-1 ps about the reference edge) reads
  no rise, one with the old flop.  The settling run then locks at 20.58 us (model 20.57).
- **A gap could still give the trim its k.**  Cause: at the second edge after a gap `early`
  already carries the first decision after it, one edge before the gap is acted on, so a
  TRIM_DN reversal there ended the trim with N from the gap (10 us and 1 ms gaps 900 edges
  into TRIM_DN: k = 5 where the clean trim gives 6).  Fix: a gap acted on at NARROW's first two
  edges clears the trimmed flag, so the next wide lock trims again (k = 6 in every case).
- **The mirror kept hold_wide's one-shot flag where the RTL cleared it.**  Found by reading
  both against the contract: the RTL clears it at every edge outside WIDE and RECENTRE, the
  mirror only in RECENTRE; they would differ after hold_wide, a WIDE time-out and a new
  search.  Fix: the mirror follows the RTL, and docs/logic.md says it.
- **The settling run's hold read four times the model's (R28).**  Two causes.  The run read
  the model's phase at reference crossings interpolated between recorded points, 1 to 3 ps
  off the ideal source's edges: now it reads the phase at the source's edge times plus the
  buffer's delay (one median a run), the old reading printed beside it
  (settle_hold_pp_interp_ps).  And at trtol 1 with a 50 ps step the detector's decisions
  scattered about their threshold with sigma ~0.6 ps (numerical; the model with that much
  detector noise reads 1.85 ps, median of 10 seeds): copies of the deck at a 10 ps step, at
  trtol 1 and at 7, gave one clean threshold and 0.411 ps against the model's 0.417 ps for
  the same case (~800 s of CPU each).  The deck keeps trtol 7 at 50 ps: 0.410 ps at tt, the
  model 0.417 ps beside it (settle_hold_model_pp_ps), no decision off the threshold.
- **The settling run gave the logic no divided clock.**  The logic's div input was tied to
  0 V, with which a lock detector that counts div32 can't lock.  Fix: div32 into the d_cosim
  bridge (position 3).  With the longer lock windows the run now locks at 20.58 us (10.34
  before) and costs ~424 s of CPU at tt (201 before).
- **Deterministic jitter was read at the reference edges only (R25).**  The P bank switches
  inside each cycle, so the edges miss where the phase turns: 0.416 ps at the edges against
  0.470 ps continuous at tt (typed-in parameters).  Fix: dj_pp_ps from the continuous lateness
  (piecewise linear, extremes at the segments' ends), the edges' figure beside it
  (dj_edges_pp_ps) and the closed form (2 s_P continuous, 2 s_P (1 - a) at the edges) in
  model/jitter.py.
- **The jitter transfer's bandwidth had no input condition (R26).**  The linearisation assumes
  sigma_e = 0.59 ps rms at the decision (limit cycle 0.11, reference 0.5, detector 0.02 ps at
  tt).  The per-cycle model's -3 dB point in narrow gear reads 6.3 / 2.6 / 0.75 MHz at 1 / 5 /
  20 ps pp at tt (slew-limited at 20 ps pp; there, through the product's logic, the loop leaves
  narrow gear: a 20 ps pp sinusoid near 1 MHz slews 0.63 ps a cycle against the narrow
  correction's 0.22, the runs exceed R_LOSS and the flag falls, so the figure holds narrow
  gear by override).  Fix: the blocks bench prints jtf_sine_{1,5,20}pspp_* and sigma_e's parts.
- **The model's code (R27).**  The per-cycle loop carried its own copy of the plant's
  equations, model/linear.py and model/figures.py imported each other, and SciPy was pinned
  but not used.  Fix: one plant (model/plant.py, a scalar form for the loop; the records are
  bit-identical), a one-way import graph checked by a test, SciPy for the linearised loop
  (scipy.signal), its bandwidth (brentq) and the jitter integral (scipy.integrate).
- **The bias bench loaded its outputs with the wrong diodes.**  benches/bias.sp hung ib_dco on
  a W 2 / L 0.5 diode and ib_div on W 4 / L 0.5, while dco_core's mirror diode is W 10 / L 1
  and div2_cml's W 4 / L 0.3.  Fix: the bench's loads are the product's; ib_dco / ib_div read
  50.25 / 50.10 uA at tt, 53.69 / 53.53 at ss, 49.72 / 49.56 at ff (49.51 / 49.98, 52.70 /
  53.35, 49.07 / 49.47 before; benches/bias.sp at each corner outside the benches, 0.6 s each).

## The logic through the stock OpenROAD flow: setup at the slow corner (setup_slack)

The logic (dunestrobe_logic) goes through ORFS on sky130hd (`flow/`), with the slow corner at
the kit's ss view at 1.60 V and -40 C (the slowest view at or below the product's 1.71 V; at
1.60 V -40 C is slower than 100 C) and the fast at ff 1.95 V -40 C, timed one corner at a time
with a 5% derate on the routed database and its extracted parasitics.  The row setup_slack
(>= 0 at slow and fast) failed; its attempts, each a whole flow run (`python3 flow/run.py`,
2 cores):

1. **The first constraints and configuration**: -2.965 ns at slow (+2.653 at fast), 297
   failing endpoints, 5067 cells, hold +0.099, no route violation, 820 s of CPU.  Cause: the
   RTL's reference-domain paths are ~30% too long for 10 ns at ss 1.60 V: `early` (arriving
   5 ns into the cycle from the detector's retiming flop) at the head of ~20 levels into the
   integral accumulator and its thermometer, the trim's 33-bit divide step in one cycle, the
   band search's Gray decode, subtract and compare into the sequencer's next state and the
   lock detector's window restart, and the APB read path.  The platform's adder map with
   ABC's speed script gave -11.9 ns (ripple chains); without the map, ABC's area script
   gave the -2.965.
2. **The flow's whole repair effort** (every endpoint, last gasp, no footprint matching) on
   the same RTL: -2.457 ns, 1333 s of CPU.  The same routed block meets at the typical view
   (+1.63 ns) and misses at ss -40 C 1.76 V (-0.49 ns): no flow setting closes it.
3. **The RTL restructured, its function unchanged** (every register's value at every edge,
   proved equal to the previous RTL by Yosys's equivalence check, flattened, and the Icarus
   benches, the cocotb bench and the d_cosim build run again): each late signal (`early`,
   the recount's pass, the search's keep, the count check, `ld`) selects between next values
   formed from registered state, in a small select kept as its own synthesis block
   (`late_sel`), the trim's step formed for both carries of its low 17 bits, the count checks
   as blocks of their own, the sequencer's conditions decoded from its state register; the
   SDC's APB exception (APB holds paddr, psel, pwrite and pwdata from the setup phase, so the
   read port has two cycles); a don't-use list of cells that are far slower at ss than
   synthesis assumes; utilisation 40%.  -0.275 ns at slow (the pwdata-to-pslverr path
   before pwdata joined the APB exception, -0.05 on the thermometer of the integral code
   through `ld`, -0.01 on prdata), 5922 cells, hold +0.143, 0 route violations, 1116 s of
   CPU.  With pwdata in the exception: -0.219 ns at slow (+3.64 at fast), now on the path from the
   integral override's register (regs' ctrl) through the SETTLE preset's select to the `it`
   outputs, hold +0.120, 0 route violations, 5934 cells, 5.331 mW, 1013 s of CPU.

4. **The SETTLE preset's thermometer decoded from the override register, the selects last,
   and the repair to a margin** (runs of `python3 flow/run.py` by hand, 2026-12-24, each a
   whole flow; the RTL again proved equal to the previous one by Yosys's equivalence check,
   flattened, and a planted change of MID's thermometer in a copy failed that check; Icarus
   100 passed, the logic bench's 43 cases passed).  The `it` pins' path had run from the
   CTRL register through the override's select, the 6-to-63 decode and SETTLE's select (8
   levels after a 1.2 ns clock-to-output at ss); the override's code is now decoded from its
   own register and the two selects come last (`late_sel`), so that path left the worst list.
   With the flow as before: -0.172 ns (prdata's read of the state, the lock detector's
   restart from the sequencer's count); the route's layer capacities (met1 at 0.6): -0.137;
   the repair's margin 0.35 on the worst tenth: -0.38 (the integral's thermometer); the
   detailed router without its own pin access: -0.172 (the same block, 964 s of CPU);
   margin 0.3 on every endpoint: -0.001 (one path through an o21ai_0, 0.9 ns on 14 fF), the
   same with the last gasp; margin 0.5 on every endpoint: +0.085 ns (1273 s of CPU).  Kept:
   margin 0.3 on every endpoint with the _0 drive sizes on the don't-use list: +0.150 ns
   at slow (+3.43 at fast), hold +0.142, 0 route violations, 5.30 mW, 6455 cells, 1338 s
   of CPU (745 s of wall, beside another flow run; the detailed route ran its antenna
   repair pass too); and with met1's capacity at 0.6 in the global route
   (`flow/fastroute.tcl`): **+0.136 ns at slow**, hold +0.141, 0 route violations,
   5.37 mW, 6485 cells, 1147 s of CPU, 644 s of wall.  The last is the configuration kept.

Met at the fourth attempt; the row leaves `signoff/pending`.  The price is CPU: the repair of
every endpoint took 1147 s where the first configuration took 1013 (CI's budget,
`signoff/pending`: ci_cpu_budget).  The paths near the limit are many (the integral's
thermometer from the sequencer's state, the read port, the trim's run count, the lock
detector's restart): a slower machine's flow is the same flow (the tools give the same block
for the same inputs, runs repeated here), but any change of the RTL moves the placement and
the margin with it.

## The logic fault's patch after the trim's restructuring

CI-24 (commit 2bc9058) ended in SIGNOFF FAIL on the faults check alone: the patch of
logic_no_trim_blanking no longer applied (1 of 1 hunk failed) once rtl/ptrim.sv took its
late selects, since the blanking now stands in two places (acc_rev and acc_rev_e).  Cause: the
patch was not made anew with the RTL.  Fix: the patch drops the blanking in both; with it the
fault's two cases fail (the RTL leaves TRIM_UP at cycle 6228 where the model stays), without
it they pass.  CI-24's CPU (9156 s) is over the budget: `signoff/pending`, ci_cpu_budget.

## CI's CPU with the flow in

The budget is 2 hours of CPU (7200 s) and 25 minutes on 8 cores for the whole of `.ci/run`.
With the logic's flow bench added it was missed five times, each a run of `.ci/run` on a
fresh clone with an empty HOME on this 8-core machine, user + sys by `/usr/bin/time`:

1. **CI-24** (commit 2bc9058): 9156 s, 22.4 minutes.  The flow 1257 s (5934 cells, the
   detailed route ~850 s), the logic fault's run of the whole logic bench ~260 s, and the
   blocks and loop decks 20 to 30% above CI-23's for the same decks.
2. **CI-25** (2c2463d): the logic fault aimed at two cocotb cases (~10 s): 7591 s, 19.1
   minutes (flow 1016 s, blocks 986 / 735 / 756, loop 1112 / 1044 / 1225).
3. **CI-26** (0709fa9): setup_slack closed (the repair of every endpoint, +~130 s of flow
   CPU; met1's capacity at 0.6 in the global route, -~190 s), and the ngspice slots cut to
   six so that the flow's two threads and the decks stay within the 8 cores (the decks read
   ~20% more CPU as one of 12 than as one of 8, benches/dco_band.sp at tt).  7838 s, 22.3
   minutes: blocks 1009 / 658 / 739, loop 1143 / 1085 / 1200, flow 1217, the logic bench
   163.  The decks' CPU did not fall (the same decks read 1054 / 742 / 770 and 1158 / 1105 /
   1307 in the release run on eight slots an hour before), and the wall rose by 3 minutes;
   the slots went back to the cores.
4. **CI-27** (6a4f117, CI-26's code with the slots back at eight): 9194 s, 23.3 minutes:
   blocks 1209 / 843 / 915, loop 1342 / 1286 / 1438, flow 1314 (1006 s of wall), the logic
   bench 182; every figure equal to CI-26's.  The same decks read 20% more than an hour
   before, so the slots' effect (six against eight) is inside the machine's own spread and
   was not shown either way; the decision to take them back rested on CI-26 alone and is not
   supported by CI-27.
5. **CI-28** (ae5e5dd: CI-27's code with the noise sources' writer shared and the global
   route's script sourcing the platform's settings; the same block, the same figures):
   10 580 s and **30.6 minutes, over the wall budget too**: blocks 1444 / 979 / 1061, loop
   1462 / 1487 / 1714, flow 1513 (1099 s of wall), with nothing else on the machine.  The same
   decks read 15 to 20% more than in CI-27 an hour before and ~40% more than in CI-25 this
   morning: the machine slowed through the day, and the benches leave no margin for it.

Cause: the benches' own work (~5800 s of ngspice across the three corners, the flow ~1150 s)
is at the budget, and the machine's day moves a deck's CPU by 30% (CI-19 read the same blocks
decks at 755 / 559 / 555).  Tried and not kept here: the detailed router without its own pin
access (-49 s).  Not done: a deck cut that keeps every figure; the repeats of the blocks
bench's AC table and divider in the loop bench (~75 s a corner) can't go while the model's
parameters need every band's row, and the settling run (~400 s a corner) runs to a lock flag
at 20.6 us because NARROW's first two windows are masked.  Both are the model and reach
issue's (design review R40).  `signoff/pending`: ci_cpu_budget.


### The sixth run: the budget met (CI-30)

Three cuts, each measured by hand at a corner before CI, none easing a check:

- **The flow, 1208 s to ~455 s of CPU** (by hand, two threads, OR_SEED 1, one copy a variant,
  2026-12-24).  The detailed router's pin access ran three times at ~125 to 155 s each: in the
  global route, in the detailed route, and again in a second detailed route.  That second
  route existed only for three port nets (pwdata[4], pwdata[0], paddr[2]) whose antenna
  repair the detailed route undid: the global route had fixed 10 of 11 nets by jumpers (a hop
  to a higher layer in the guides), which the detailed router did not keep.  Fixes, in
  flow/config.mk: the global route's antenna repair by diodes alone with a 20% ratio margin
  (flow/grt_antenna.tcl; 12 diodes, 6493 cells, 0 antenna violations after the detailed
  route, no second route), and one access point a cell pin in both routes (the detailed
  route's arguments; flow/grt_pin_access.tcl wraps the global route's pin_access, which the
  flow calls without that option).  Runs: baseline 1208 s (setup +0.136 ns, hold +0.141);
  diodes and one access point in the detailed route 618 s and again 641 s (bit-identical
  routed databases; +0.211 / +0.141); two access points 735 s (+0.186 / +0.142); one access
  point in both routes 454 s (+0.211 / +0.141, 5.374 mW, 0 violations).  The last is kept.
  The slack moved because the route differs; the netlist is the same but for the diodes.
- **The settling run, ~480 s to ~240 s a corner.**  Its divided clock was a smooth square
  (tanh of a sine) of the behavioural DCO's integrated phase: an edge ~20 ps wide, which the
  solver sees only at its time points, so the step was held at 50 ps (a coarser step ran
  another course), ~230 time points a reference cycle.  Fix: XSPICE's `square` source on the
  same frequency (it integrates its own phase at every point and sets breakpoints at its
  transitions; a 4 ns boost of its control before the logic's reset sets its phase to the
  observer's), benches/behavioural/dco_div32.sp, and the step at 200 ps.  At 500 ps and 1 ns
  the run was ~15% cheaper still, but the reference's recorded crossings lay 21 ps from their
  exact times, past the bench's 10 ps check (loop.REF_SPREAD_MAX), so 200 ps stays (5.9 ps
  there).  The square's breakpoints leave time points ~1e-19 s apart, which printed equal at
  13 digits and failed the record's reader: the record is written at 16.  Loop bench by hand
  (2026-12-24): the settling run 233 / 224 / 265 s at tt / ss / ff, wide gear left at 10.34 us
  and the lock flag at 20.58 us at every corner (as before at tt), the hold 0.42 / 0.41 /
  0.43 ps peak to peak (0.41 before at tt), the offset -48.5 ps at tt (-53.4 before: the edge's
  shape), every lock row met and model_match unchanged (0.046 / 1.06 / 1.18%).
  A trap found on the way: the same deck run by hand from a copy with the d_cosim library named
  by a relative path ran to its end with the logic's outputs never moving and no error printed;
  the loop bench names the library by its absolute path in the run folder.
- **The detector bench, ~185 s to ~147 s a corner**: only the vectors its control section reads
  are saved (it stored ~400 nodes), its short runs stop once the decision shows (`stop when`,
  the pause lines allowed by the runner only in their exact form: dunestrobe.spice.PAUSE_LINES,
  shared now with the loop's decks), and its first search is guided by the same search at a
  25 ps step, each halving near the guide's threshold run at 2 ps and a wrong side taken from
  the guide making the whole stage run again.  Every figure and every sweep decision at tt, ss
  and ff read the same digits as before (by hand, 2026-12-24).

**CI-30** (commit 8401135, with two other design jobs of this project running on the
machine): 5958 s of CPU and 16.6 minutes of wall, **within the budget**: blocks 911 / 606 /
629 s, loop 877 / 848 / 943 s, the flow 458 s, the logic bench 145 s; exit 0, SIGNOFF OPEN on
the six quadrature rows alone.  The margin is 17% of the CPU on this machine, whose hour has
moved a deck's CPU by 30 to 40% (CI-25 against CI-28); a CI machine of two cores would take
~50 minutes of wall for the same CPU (an estimate, not run).  `signoff/pending`:
ci_cpu_budget removed.

### CI-31 and CI-32: the temperature compensation and its rows

CI-31 (commit ef2f307): 20.3 minutes of wall and 6980 s of CPU.  Against CI-30 the blocks bench
rose 161 / 131 / 144 s at tt / ss / ff (the centre band at the range's two other temperatures,
70 to 80 s a corner, and at tt the ISF deck's vtc windows), the logic bench from 145 to 389 s
(the three temperature ramps at 100 C per ms, ~58 s each) and the flow from 458 to 784 s (the
core at 35% utilisation; its clock-tree repair took 216 s of wall); the loop bench stayed.
CI-32 (commit 5526fd6), with the ramps at 165 C per ms: 17.6 minutes and 6700 s, the logic
bench 359 s.

### The CI runs as the README stated them before CI-30

**CI-28** (`.ci/run` in a fresh clone of commit ae5e5dd, the code submitted but for docs and the list of open items' reasons, empty HOME, 2026-12-24): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF OPEN (the six quadrature rows on `signoff/pending`), the lock files compared (PASS), pytest 577 passed, Icarus 100 passed, the logic bench's 43 cases passed, the three faults caught, every row figure equal to CI-27's, exit 0; **30.6 minutes of wall and 10 580 s of CPU: over both budgets** (ci_cpu_budget), with nothing else on the machine: blocks 1444 / 979 / 1061 s, loop 1462 / 1487 / 1714 s, the flow 1513 s (1099 s of wall), 15 to 20% above CI-27's decks an hour before.  The datasheet's table and the jitter budget are CI-28's.

**CI-27** (`.ci/run` in a fresh clone of commit 6a4f117, empty HOME, 2026-12-24; the commits after it change docs, comments, where the blocks bench's noise sources are written from, and the global route's script, which now sources the platform's settings before its own): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF OPEN (every failing item on `signoff/pending`: the six quadrature rows), the lock files compared (PASS), pytest 577 passed, Icarus 100 passed, the logic bench's 43 cases passed, the three faults caught, setup_slack +0.136 ns, the power goal 19.3 mW, exit 0; **23.3 minutes of wall (within 25) and 9194 s of CPU: over the 7200 s budget** (`signoff/pending`: ci_cpu_budget).  Decks: blocks 1209 / 843 / 915 s, loop 1342 / 1286 / 1438 s at tt / ss / ff, the flow 1314 s (1006 s of wall beside the analog benches), the logic bench 182 s.  Every row figure equals CI-26's; the decks read 20% more CPU than there, an hour apart.  

**The release run** (`signoff run signoff/dunestrobe.toml --release` in a fresh clone of commit b8f6036 after `make deps rtl layout`, 2026-12-24, the only one tried): SIGNOFF FAIL, refusing the six quadrature rows alone (quad_error, quad_duty, quad_code_margin, quad_lock, quad_lock_time, quad_power: no bench quad yet); every other row passed at every corner, the three faults caught, the power goal 19.3 mW; 18.4 minutes of wall and 7991 s of CPU.  The clone stood outside the project's folder, so its lock item was N/A; `signoff lock` from the project read LOCK PASS.  `signoff run signoff/coarse_bank.toml --release` in the same clone: SIGNOFF PASS.

**CI-26** (`.ci/run` in a fresh clone of commit 0709fa9, empty HOME, 2026-12-24): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF OPEN (the quadrature rows on `signoff/pending`), setup_slack met (+0.136 ns at slow), the lock files compared (PASS), exit 0; **22.3 minutes of wall and 7838 s of CPU: over the 7200 s budget** with six ngspice slots (taken back since: docs/failures.md, "CI's CPU with the flow in").  Decks: blocks 1009 / 658 / 739 s, loop 1143 / 1085 / 1200 s, the flow 1217 s (731 s of wall), the logic bench 163 s.

**CI-25** (`.ci/run` in a fresh clone of commit 2c2463d, empty HOME, 2026-12-24): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF OPEN (every failing item on `signoff/pending`: setup_slack and the quadrature rows), the four faults caught, the power goal 19.26 mW met, exit 0; **19.1 minutes of wall and 7591 s of CPU: over the 7200 s budget** (ci_cpu_budget).  Decks: blocks 986 / 735 / 756 s, loop 1112 / 1044 / 1225 s, the flow 1016 s.

**CI-24** (`.ci/run` in a fresh clone of commit 2bc9058, the logic's flow, empty HOME, 2026-12-24): coarse_bank SIGNOFF PASS; dunestrobe SIGNOFF FAIL on the faults check alone (the logic fault's patch no longer applied to the restructured trim; made anew since, docs/failures.md), every row as in the datasheet's table (setup_slack -0.219 ns, open in `signoff/pending`; hold +0.120 ns, 0 route violations, logic 5.33 mW, the power goal 19.26 mW); **22.4 minutes of wall and 9156 s of CPU: over the 7200 s budget** (`signoff/pending`: ci_cpu_budget).  The decks' own CPU: blocks 1200 / 839 / 919 s, loop 1423 / 1305 / 1473 s at tt / ss / ff (20 to 30% above CI-23's for the same decks), the flow 1257 s (its own children's user + sys, two cores, 9.6 minutes of wall beside the analog benches).  The RTL changed in structure only (proved equal); the specification's rows that CI-23 also ran (range, overlap, pstep, dj, jitter transfer, rj, lock time, duty, analog power, lock, model_match, the logic bench) read CI-23's figures in CI-24, compared row by row.

**CI-23** (`.ci/run` in a fresh clone of commit 62cf9a9, the lock's repairs, empty HOME, 2026-12-23): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF OPEN (every failing item on `signoff/pending`: the logic's flow and the power goal), pytest 512 passed, Icarus 100 passed, the logic bench's 43 cases passed, the four faults caught, exit 0; **18.3 minutes of wall and 7053 s (117.5 min) of CPU**: within the budget of 25 minutes and 2 hours, but at 98% of the CPU.  Per bench and corner (the decks' own cpu.txt): blocks 1053 / 710 / 737 s, loop 1146 / 1131 / 1287 s at tt / ss / ff (settling run ~420 s a corner, up from ~200: it now runs to a lock flag at 20.6 us instead of 10.3 us), logic 255 s, Icarus ~52 s.  The blocks bench's decks did not change and read ~30% more CPU than in CI-19, as in CI-20: the machine was slow that hour, so on an ordinary day this code should take ~6100 s (an estimate, not a run).  The margin is thin: the loop bench's repeats of the blocks bench's AC table, divider and P-bank decks (~90 s a corner) are the next cut.

**CI-19** (`.ci/run` in a fresh clone of commit 69afa8b, empty HOME, on this 8-core machine
with nothing else running, 2026-12-23): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF OPEN
(every failing item on `signoff/pending`: the logic's flow and the power goal), pytest 377
passed, Icarus 33 passed, the four faults caught, exit 0; **11.7 minutes of wall and 4521 s
(75.4 min) of CPU**, user + sys of the whole job by `/usr/bin/time` (apt and pip included),
within the budget of 25 minutes on 8 cores and 2 hours of CPU (design review R17).
**CI-20** (the same on commit 1c8770f, CI-19's code with docs only after it, the code
submitted, 10:02 UTC): the same verdicts, every row figure equal to CI-19's, pytest 377, Icarus
33, the four faults caught, exit 0; **15.3 minutes and 5801 s (96.7 min) of CPU**, within the
budget: the same decks read ~30% more CPU than in CI-19 an hour before (blocks 1022 / 735 /
726 s, loop 891 / 847 / 988 s; the DCO bench 179 to 219 s against 129 to 158), with nothing
else running on the machine, so a deck's CPU moves with the machine's day as well.
**CI-21** (commit 838e8b3, the code then submitted: CI-20's with the ngspice slots counted from the
cores the process may run on, the same 8 here; 11:52 UTC): the same verdicts and every row
figure equal to CI-19's, pytest 377, Icarus 33, the four faults caught, exit 0; **13.4 minutes
and 4659 s (77.7 min) of CPU** (blocks 809 / 592 / 586 s, loop 722 / 669 / 755 s).  On a
machine of two cores the same CPU would take ~38 minutes or more (an estimate, not run).  The runs before it:
- CI-15 (commit 361d9a1): 31.3 minutes and 8854 s; CI-16 (2daa3ab, signoff at 6 bench runs
  at once and 2 decks a bench): 31.6 minutes and 9086 s; CI-17 (b0bada7): 32.4 minutes and
  9695 s; CI-18 (7424fec, docs only after CI-17): 34.8 minutes and 9848 s.  Their blocks bench
  read 1275 / 894 / 929 s and their loop bench 1618 / 1472 / 1831 s (transistor run 1124 /
  979 / 1307, settling run 313 / 313 / 321), with ~15 ngspice processes on 8 cores;
- what took it back (docs/failures.md, "CI within its budget"): ngspice's trtol kept at 7 in
  the loop's two XSPICE decks (it lowers it to 1 for them) and KLU in the transistor run
  (806 s to 497 s at tt, the same start), the transistor run started at the detector bench's
  threshold instead of its own ~80 ns of probes (43 933 time points, not 53 547), the slots
  (benches/dco_band.sp at tt: 28.7 s alone, 33.0 s as one of 8 at once, 39.6 s as one of 12),
  the buffer deck at T/100, KLU in the divider and detector decks.

## The fine units exactly half (design review R38, fine_unit_ratio)

- **Cause.** The I bank's LSB (a b0 difference cell of 35 nm and a 1.175 um thermometer unit)
  was sized to half the P unit, and read 0.490 to 0.4997 of it at the tank's own common mode
  (1.05 to 1.35 V) and swing with each unit's own product drivers (the review: 0.4999 to
  0.504), and 0.505 at tt on the old C-V bench at 0.9 V on shared drivers: at the
  specification's "at most half" with no margin, and over it at two crossings.
- **Fix.** The I bank scaled by 6/7 (spice/ibank.sp: b0 30 nm on one side, b1 to b5 30 to
  480 nm, the thermometer unit 1.01 um so the 64-LSB carry stays where it was); the P bank is
  unchanged.  benches/fine_unit_cv.sp now reads at the tank's operating point (0.8, 1.0 and
  1.4 V peak differential at 1.2 V, 1.0 V at 1.05 and at 1.35 V) with the product's drivers
  (the P unit through buf_2, mux2_1 and its line driver with pbank's wire loads, the I LSB
  through buf_2 and inv_1 with ibank's), and `make crossings` reports the worst point against
  0.45.  The P cell at 35/40 nm was not taken: ~0.47, and it moves the P unit, k and pstep.
- **Figures** (by hand, 2026-12-24, schematic; the worst of the five points): 0.4280 / 0.4272 /
  0.4283 at tt / ss / ff, 0.4280 / 0.4278 / 0.4283 / 0.4272 at ss_cold / ff_hot_low /
  ff_rc_high / ss_rc_low (before: 0.4993 / 0.4983 / 0.4997, 0.4993 / 0.4991 / 0.4997 / 0.4983).
  The bank's span at its common mode 62.5 -> 53.6 MHz at tt (58.9 -> 50.4 ss, 64.7 -> 55.5
  ff), the carry still rising at every step.  The blocks bench at tt on the change: band
  overlap 82.6 -> 79.5% (at least 20), I LSB 15.05 -> 12.88 kHz, I span 61.6 -> 52.7 MHz,
  i_to_p 0.48 -> 0.43, dj 0.468 -> 0.519 ps (the I path's dither 0.004 -> 0.055 ps), lock time
  110.4 -> 117.8 us, rj 0.315 -> 0.325 ps; every row met.  `signoff/pending`: fine_unit_ratio
  removed.

## A reach with a hole: wide gear's pull-in past its time-out (design review R36)

- **Cause.** The band search's recount accepts a residual of up to ~25 MHz (|N - M| <= 4
  counts), and wide gear pulled in from there in up to ~11 000 cycles at tt (the model with the
  band fixed: 769 cycles from 4 MHz, 4865 from 16 MHz, 10 241 to 10 753 from 25 MHz; ss 15 105
  to 15 873 from 25 MHz), against WIDE_TO = 4096: a reference inside the reach could time out,
  search again and end in cal_fail (the model at ss, 0.3% inside the reach's high end: a time-out,
  lock only at 195.8 us).
- **Fix.** The integral path is preloaded from the recount: at WIDE's first edge the
  accumulator takes its start value plus S (N - M) 512 / M, S = 435 LSB a count (6.25 MHz a
  count over the 14.37 kHz LSB at tt; 400, 435 and 470 gave the same worst lock times within
  1 us), in the RTL (rtl/band_search.sv, rtl/sequencer.sv) and the model's mirror bit for bit
  (model/logic.py), docs/logic.md.  A longer WIDE_TO was not taken: sized for the worst accepted
  residual it would be over 16 000 cycles, and one time-out would then cost far more than the
  150 us row.  The reach the cases use is the logic's own (model.loop.reach_hz: tt 2.8495 to
  3.5089 GHz, ss 2.7531 to 3.3883, ff 2.9319 to 3.6109), not the band table's ends (at ff 0.3%
  inside the table's high end fails the recount).  Cases, model at tt / ss / ff and cocotb:
  0.3% inside each end locks in 96 to 116 us, 0.3% outside ends in a clean cal_fail (52 us, or
  171 us at ss's low end after two time-outs).  The worst of 90 reference points x 3 phases a
  corner in the model: 125.3 / 195.8 / 124.6 us before, 115.4 / 119.9 / 111.9 us after.
- **What it did not do.** It does not shorten every cold start, as the issue expected: the
  nominal tt start falls from 117.8 to 105.0 us, but the nominal ff start rises from 93.4 to
  95.9 us, and ~15% of the swept points are ~5 us slower, where N - M reads +-1 with a true
  residual near 0 and the preload moves the code a count the wrong way (a dead zone at +-1 would
  bring back pull-ins of ~3800 cycles).  It costs 548 cells (6493 to 7041) and 0.63 mW of logic
  power, and the slow corner's setup slack falls from +0.211 to +0.126 ns (the flow by hand on
  the change; the offset follows the count's low bits every cycle and the repair buffers it).
  A cheaper form registering N - M alone would lengthen the accumulator's path; not tried.
- The review's own figures for the reference at tt x 0.90 and 103 MHz did not reproduce on the
  typed-in corner parameters (both lock, at 105 and 96 us); its fixed-band pull-in did (4865
  cycles here against 4609).

## Lock lost when the temperature moves after calibration (design review R59, R64)

- **Cause.** At fixed codes the DCO moved about 100 MHz over -40 to 125 C (+50.1 / -54.0 MHz
  from 25 C at tt, +104.4 MHz from 125 to -40 C at ss, -96.0 MHz from -40 to 125 C at ff, in
  the band that holds 3.2 GHz), twice the integral span (49 to 55 MHz), and RECENTRE accepted
  a calibration anywhere in icode 512 to 3583, 6.4 MHz from an end.  The drift is the core's:
  its device capacitance rises with temperature as its thresholds fall, and the bias block's
  current rises +54% over the range (41 to 63 uA at tt, `.op` by hand), which the tail's
  pushing (-27 MHz/mA) turns into about half of the drift (with an ideal 50 uA the same band
  moved 57 MHz, not 107; benches/dco_band.sp by hand at tt).  The banks alone move little.
- **The rows that showed it** (the blocks bench through `signoff sim` at each corner on the
  core before its compensation, 2026-12-25, extracted coarse bank): temp_reach_min_mhz -34.2 /
  -66.7 / -52.4 MHz, temp_hold_margin_mhz -85.5 / -80.6 / -80.6 MHz at tt / ss / ff; the logic
  bench's temp_ramp cases at 100 C per ms lost lock when the integral code ran out, at 70.3 C
  (tt, icode 0), 79.2 C (ss, 4095) and 15.7 C (ff, 0), 29 to 33 MHz into the drift.
- **Fix, circuit.** The tank's fixed MIM pair (0.47 pF differential, spice/dco.sp) became a
  pair of accumulation-mode PMOS capacitors in spice/dco_core.sp (68 units of W 5 / L 0.5 a
  side, gate on the tank, source, drain and n-well at vtc).  Over the top of each swing they
  sit in accumulation, and their mean capacitance falls with temperature and with swing where
  the core's rises.  vtc = vdd - Vsg of an LVT PMOS diode (W 45, 750 uA from an NMOS sink of
  15 units of the tail's diode, its gate behind its own RC of ~250 kohm and ~8 pF), with one
  1.8 pF MIM to vdd.  Attempts, each by hand on benches/dco_band.sp (band 26 at tt, 13 at ss,
  42 at ff, -40 / 25 / 125 C):
  1. A bias of fixed current: halves the drift (57 MHz at tt), and a beta multiplier cannot
     give the falling current that would cancel the rest with the kit's resistors (the
     steepest, n-diffusion and n-well, have +0.14 to +0.15%/C against the +0.25%/C needed);
     a current that falls 2:1 over the range would also take the start-up gain at ss below 1.
  2. NMOS inversion-mode capacitors (S/D at a fixed bias): their own threshold moves the
     wrong way (the same band moved 124 MHz at 0.6 V), rejected.
  3. PMOS accumulation capacitors at a fixed well bias from vss, in place of the MIM pair:
     7 to 15 MHz over the range at every corner for 0.75 to 1.05 V, but the tank's common
     mode follows vdd, so the supply pushing rose from -40 to -331 MHz/V; the well bias was
     made vdd - Vsg instead (the diode's Vsg at this density holds within a few mV over the
     range with the bias block's rising current, and its process shift follows the core
     PMOS's).
  4. The sink's gate on the tail gate tg: tg steps ~3 mV at the DCO's start, and vtc with it,
     so the check deck's windows did not settle cleanly (ratios 0.88 to 2.1, rejected by
     dco.band_ends); the sink got its own RC from ibias.
  5. vtc's decoupling: 5.4 pF slowed vtc to ~4 ns, and the tail step of benches/dco_isf.sp
     then read a drift of -1.57 MHz against its -2.31 MHz step (noise.py's push check fails
     at 25%); none left ~120 mV pp at 2 f0 on vtc and the deck's windows unsettled at tt;
     1.8 pF with the 750 uA diode settles in ~1.5 ns and every check deck reads clean.
- **Fix, logic.** RECENTRE accepts icode 1536 to 2559 (icode[11:9] of 3 or 4) with up to
  three band steps, so a calibration keeps at least 1536 codes (~19 MHz) each way (design
  review R64).  The model's cold starts take at most one step; the worst lock time moved from
  108.7 to 116.5 us on the typed-in and CI-30 parameters (rtl/sequencer.sv, model/logic.py).
- **Figures after** (the blocks bench through `signoff sim` at each corner on the mended core,
  2026-12-25, extracted coarse bank): the drift at the code that holds 3.2 GHz at the
  corner's own temperature +7.4 (-40 C) and +6.3 MHz (125 C) at tt band 26, -16.0 (-40 C)
  and -13.7 MHz (25 C) at ss band 22, -10.5 (25 C) and -7.6 MHz (125 C) at ff band 33;
  temp_reach_min_mhz 18.1 / 6.1 / 20.5 and temp_hold_margin_mhz 12.4 / 3.4 / 9.5 MHz at tt /
  ss / ff (ss is over-compensated: its frequency rises with temperature); the temp_ramp cases
  pass on those drifts and that run's parameters (tests/cases/temp_ramp_params_*.json).  CI-31
  and CI-32 read the same figures.
  The tail pushing -29.4 -> -8.8 MHz/mA (benches/dco_isf.sp, tt band 26), the supply
  pushing -40 -> -24 MHz/V at I min and -42 -> -32 MHz/V at I max (benches/dco_band.sp at
  1.80 and 1.85 V, tt band 26), and vtc moves the DCO by +347 MHz/V, a new noise path
  (dunestrobe/noise.py, group tcomp, the bias group's second path; L(1 MHz) -103.9 ->
  -104.2 dBc/Hz, rj 0.319 ps at tt).  The DCO draws 0.75 mA more.
- **The coil.** The coil's series resistance is a constant (design review R39, open).  With
  it as the kit's top-metal resistor, which follows temperature, the mended core at tt band
  26 moved 13.2 MHz over the range instead of 7.9 (at ss band 13, 2.2 MHz; by hand, not the
  product's netlist), inside the tt hold margin.
- **What moved with it.** The tank's large-signal frequency against its small-signal
  resonance now differs by process (1.017 at tt, 1.003 at ss, 1.029 at ff, where one prior of
  1.0085 served before), because the capacitors sit at another point of their C-V at the DC
  point: the check bands at ss and ff missed the band that holds 3.2 GHz by 4 bands until
  dco.RATIO_PRIOR became one prior a process; the blocks bench now fails when its DCO bench's
  band holds no 3.2 GHz.  The bands that hold 3.2 GHz moved to 26 / 22 / 33 at tt / ss / ff.
  The start-up loop gain in that band reads 2.35 / 1.78 / 2.90 (ss, where the band moved up
  and the tank's Q fell with it: 1.91 in band 13 before) and at band 63 1.79 / 1.19 / 2.45.
- **The logic's flow.** RECENTRE's new constants moved the routed block, and the slow
  corner's setup missed, twice: -0.147 ns on the status read (the state through the band
  lines' late select into prdata), then, with the read data registered in rtl/regs.sv (a read
  returns its address's value at the edge that ends the setup phase), -0.045 ns on the
  recount's verdict into the integral accumulator.  SETUP_SLACK_MARGIN 0.5 gave -0.026 ns and
  ABC_AREA = 0 -1.048 ns (16.5 mW); CORE_UTILIZATION 35 instead of 40 gave +0.194 ns (hold
  +0.100 ns, 5.50 mW), each a flow run by hand in a copy.

## Lock through temperature read on an unsettled core (temp_hold at ss)

- **What was claimed.** The datasheet said that lock holds through any temperature move after
  a calibration anywhere in RECENTRE's window, with 12.4 / 3.4 / 9.5 MHz to spare at tt / ss /
  ff (temp_hold, CI-32).
- **What fails.** The whole analog top on transistors at ss (1.71 V, res and cap high, real
  bias, the extracted coarse bank with its tank metal, the other blocks schematic, clk_out and
  div32 with their real loads, band 22, icode 2048, P codes 68), with the core's tail gate
  started at its settled voltage and the frequency read from the tank's zero crossings from
  20 to 45 ns: the band moves +20.5 MHz from -40 to 125 C at fixed codes (+19.3 MHz when
  started plainly), 1600 to 1650 integral codes at band 22's I LSB (12.45 kHz), against the
  1536 codes that RECENTRE keeps each way. A part that calibrates at -40 C in band 22 with
  icode in the window's top 70 to 110 codes needs a code above 4095 at 125 C and loses lock.
  By-hand runs, outside CI, made for the report of this fault; the project's CI does not run
  them, and they were not run again when the documents were mended.
- **Cause.** The DCO bench behind temp_hold, temp_reach and the quoted drift starts the tank
  with a 0.5 mA, 200 ps current kick and reads it within ~22 ns. At ss, 1.71 V, -40 C, band
  22, icode 0 the kick leaves the tail gate 7.0 mV above the diode 60 ns after the start
  (1.35 mV after a small differential start, none in a settled part); the swing is 0.812 V
  against 0.766 V, the compensation's capacitors follow it, and the band reads 2.2 MHz fast
  (3.20211 against 3.19994 GHz). At 125 C the two starts agree within 10 kHz. The bench's
  extrapolation over its windows follows the tank's fast settling, not the gate's return over
  microseconds.
- **What holds.** After the calibration that the search and RECENTRE make at the corner, at
  tt, ss and ff and at every crossing of 1.71 / 1.8 / 1.89 V with -40 / 25 / 60 / 125 C, the
  whole top kept at least 342 integral codes to the nearer end after any move (about 240 with
  the tail gate settled; the least at ss, 1.71 V, calibrated at 125 C, cooled to -40 C).
  No requirement is missed.
- **Fix.** The documents: the datasheet's operating conditions and "Loss of lock" claim lock
  for the loop's own calibration only, and name temp_hold, temp_reach and the drift as the
  DCO bench's readings. Not mended: the DCO bench's start (a settled tail gate would read the
  settled drift), and temp_hold still judges that bench's reading.

## The README's results table before CI-30 (superseded figures, moved in the README's rewrite)

Every block is a schematic simulation except the coarse bank, which is drawn
(`layout/coarse_bank.py`) and simulated from its extraction (capacitance only) in every bench
that holds it, with its tank metal put back as a lumped estimate a side (`bank_metal` in
`spice/dco.sp`, design review R23): the figures marked "extracted" below.  A run with the
behavioural DCO and divider says "settling run" (its DCO is fitted at the corner to the
extracted bank's table), and a phase-domain model figure says "model" (the model runs on that
corner's parameters, measured by the same bench run: band table, P and I steps, detector
threshold and delay, P bank lag, divider delay).  RJ is a model estimate from noise runs.  The rows of the specification at every corner, from the last CI run
(CI-30), are the datasheet's table (`docs/datasheet.md`, "Performance"); the table below keeps
the blocks' own figures of earlier runs.  All
figures below come from one run unless the row says otherwise: **CI-19**, `.ci/run` in a fresh clone
of commit 69afa8b on 2026-12-23 with an empty HOME (every bench at tt, ss and ff, the tests,
the faults; verdict and time under "CI time" below; the commits after it change docs only,
and CI-20 and CI-21 after them read every row figure the same).
Where a change moved a row, the last column gives the figure before it: unlabelled, CI-11's
(commit fa8735a, the drawn bank without its metal, div32 on one net, the buffer before its
mend); marked "CI-15", the run of commit 361d9a1, before the loop's decks kept trtol at 7 and
the transistor run started at the detector bench's threshold (docs/failures.md, "CI within its
budget").

| row or figure | tt | ss | ff | limit | bench, kind (CI-11) |
|---|---|---|---|---|---|
| **range**: covered span (GHz) | 2.877 .. 3.523 | 2.734 .. 3.398 | 3.020 .. 3.627 | 3.12 .. 3.28 covered | blocks: band table of all 64 bands (small signal, corrected by transients at 3 bands), extracted (2.868 .. 3.513 / 2.725 .. 3.386 / 3.012 .. 3.621) |
| **band_overlap**: least overlap of adjacent bands (%) | 82.6 | 78.4 | 86.2 | >= 20 | blocks, extracted (82.7 / 78.5 / 86.0) |
| table controls: P shift of a state read twice (kHz); worst check-band residual (coarse LSB) | -0.015; 0.085 | -0.009; 0.106 | -0.019; 0.052 | ~0; <= 0.5 | blocks, extracted |
| **pstep**: narrow P step at the trim's k, centre band (kHz); every band that can hold 3.2 GHz is printed (pstep_b*_khz) | 148.5 (bands 24 .. 29: 148.5 .. 148.8) | 148.3 | 150.3 | 120 .. 180 | blocks: the model's trim on the P unit of the table, extracted (149.4 / 149.2 / 151.2) |
| DCO bench in the centre band (25 / 15 / 39): P step control, phi = plo (kHz); P unit (kHz); I LSB (kHz) | -1.24; 31.18; 15.05 | -0.08; 30.73; 14.29 | -0.17; 31.51; 15.34 | ~0, within 5 (R13) | blocks (benches/dco_tune.sp, T/100, tail gate settled), extracted (+0.25; 30.16; 14.65 at tt) |
| narrow step under mismatch, 30 fixed-seed samples at the trim's code (kHz) | 145.1 .. 157.3, mean 151.4, sigma 3.08 | | | 120 .. 180 (R18) | `make pstep-mm` on commit d9d5017 (2026-12-22), schematic, tt only, before the bank was drawn (the deck holds the P bank and fine units, not the coarse bank); out of CI, 117 s of CPU |
| **dj**: deterministic jitter in narrow gear, peak to peak (ps), from the continuous phase; at the reference edges; closed form | 0.47; 0.41; 0.46 | 0.47; 0.39; 0.46 | 0.47; 0.43; 0.47 | <= 4 (stretch 2) | blocks, model on the extracted bank's table, **CI-23** (R25; before, the row read the edges: 0.41 / 0.39 / 0.43) |
| **jtf_bandwidth** (MHz) / **jtf_peaking** (dB) | 6.76 / 0.54 | 6.99 / 0.52 | 6.79 / 0.54 | 2 .. 8 / <= 2 | blocks, model (linearised at sigma_e = 0.59 / 0.58 / 0.59 ps rms at the decision: the limit cycle, the assumed reference of -150 dBc/Hz white at 100 MHz, 0.5 ps rms, and the detector), **CI-23** (CI-19: 6.76 / 7.03 / 6.79) |
| jitter transfer in the per-cycle model, narrow gear held, -3 dB (MHz) with a sinusoid of 1 / 5 / 20 ps pp | 6.31 / 2.55 / 0.75 | 6.08 / 2.55 / 0.74 | 6.19 / 2.57 / 0.75 | (R26) | blocks, model, CI-23; at 20 ps pp the product's loop leaves narrow gear near 1 MHz (docs/failures.md) |
| **rj**: random jitter 10 kHz .. 50 MHz (ps rms), estimate | 0.32 (DCO 0.22, reference 0.22, divider 0.06, detector 0.01) | | | <= 1.5 (stretch 1.2), tt only | blocks: noise decks at tt (ISF from charge kicks, .noise at bias points, pushing) through the model's loop transfer, extracted; `docs/img/phase_noise.png` (an earlier run, schematic: 0.33 ps) (0.33) |
| DCO phase noise at 1 MHz (dBc/Hz) | -103.8 | | | | blocks, noise decks, extracted (-103.3) |
| ISF linearity: 50 fC against 25 fC kicks (%) | 0.29 | | | <= 3 | `make isf-linearity` on commit d9d5017, tt band 27, schematic, before the bank was drawn; out of CI, 198 s of CPU |
| **lock_time**: reset to lock flag, worst of 34 cold starts (us); best | 110.4; 94.3 | 117.5; 94.6 | 108.1; 94.4 | <= 150 | blocks, model (band search, trim and both gears; start phases and reference offsets by fixed seeds), **CI-23**, with the count veto and NARROW's two masked windows (CI-19: 101.5 / 108.6 / 99.9) |
| lock truth: misses of the 14 step cases (DCO +-1 .. +-300 MHz, reference +-1.5 .. +-10%) and of the 12 periodic-jitter cold starts (2 and 5 ps pp, 1 .. 10 MHz); controls | 0; 0; both 1 | 0; 0; both 1 | 0; 0; both 1 | (R20, R21) | blocks, model, CI-23 (lkstep_*, pj_*; criteria in docs/logic.md) |
| wide gear: overshoot (%), rings | 28.2, 1 | 26.3, 1 | 28.2, 1 | R16 | blocks, model |
| **lock_typical / lock**: settling run held; transistor run counted 32 and corrected the step | 1 | 1 | 1 | 1 | loop, extracted |
| settling run: lock flag up at (us); hold at the source's edge times, peak to peak (ps); the model's for the same case; the old reading at interpolated crossings; overshoot (%); relapses | 20.58; 0.410; 0.417; 0.410; 27.9; 0 | 20.58; 0.402; 0.398; 0.234; 28.0; 0 | 20.58; 0.425; 0.429; 0.463; 27.9; 0 | flag up, 0 relapses | loop: behavioural DCO and divider fitted at the corner, transistor detector, logic in d_cosim with div32, **CI-23** (R28; CI-19: flag 10.34 us, hold 0.42 / 0.24 / 0.49 at the crossings; CI-15, trtol 1: 2.64 / 1.40 / 1.79) |
| transistor run: DCO cycles per reference cycle (first ten); pre-step slope (ps a cycle); pre-step pp (ps) | 32; +0.21; 2.9 | 32; +0.17; 2.7 | 32; -0.03; 3.2 | 32 | loop: every analog block on transistors, logic in d_cosim (its div32 from the divider's logic branch), extracted (CI-15: slope +0.17 / -0.26 / +0.16, pp 2.9 / 5.4 / 7.1) |
| transistor run: 20 ps step seen (ps); moved back over cycles 5 .. 10 (ps); cycles to return | -18.5; 16.5; 5 | -24.8; 23.0; 8 | -21.7; 21.3; 6 | right sign (R14) | loop, extracted (CI-15: -18.5 / -17.1 / -20.5; 16.7 / 20.9 / 19.9; 5 / 4 / 5) |
| transistor run: wide step in the loop / from the fit (kHz) | 2318 / 2334 | 2305 / 2284 | 2317 / 2338 | | loop, extracted (CI-15: 2321 / 2304 / 2320 in the loop) |
| transistor run: its DCO at B at the first cycle (kHz off 3.2 GHz); its creep (kHz a reference cycle) | -6.4; -4.3 | +25.8; -7.5 | +10.8; -1.6 | | loop, extracted (CI-15, code read at ~80 ns: -24.6 / +14.4 / +60.1; -1.7 / -5.5 / +0.6) |
| transistor run: tail gate less the diode at the start; at the end (mV) | 0.018; 0.028 | 0.023; 0.289 | 0.022; 0.016 | ~0 (control) | loop, extracted |
| the detector's threshold at its pins (ps): the detector bench (where the run starts); the run's own loop | 24.82; 25.38 | 43.17; 43.10 | 5.79; 9.41 | the same (R22) | loop: benches/bbpd.sp threshold only at the run's step, beside the transistor run (CI-15, the run's own probes before its start: 25.64 / 44.20 / 8.49, its loop 25.98 / 42.84 / 8.14) |
| **model_match**: the model's rate of return from the 20 ps step against the run's (%) | 0.05 | 1.06 | 1.18 | <= 20 | loop: dunestrobe.loop.recovery_error_pct, extracted (the row's sixth recorded attempt, docs/failures.md) (CI-15: 0.72 / 0.75 / 3.45) |
| model_match's earlier measure, beside it: rms difference of the courses from their own pre-step lines (%) | 33.7 | 2.0 | 13.4 | (printed, not the row's) | loop, extracted (CI-15: 29.8 / 22.2 / 8.2) |
| **analog_power** in lock (mW) | 13.93 | 13.56 | 14.99 | <= 36 at tt | loop, transistor run, extracted (13.07 / 12.76 / 13.92; the buffer's mend adds ~0.8 mW) |
| **duty** of clk_out at 3.2 GHz, 0.85 V in, 30 mismatch samples a corner (%) | 48.989 .. 51.808 over all 90 | | | 47 .. 53 | buffer at T/100, schematic (CI-15 at T/200: 48.998 .. 51.811; 1.0 V in: 48.65 .. 51.39) |
| duty_ss_cold (the project's row): the ss corner at -40 C, 0.78 V in (%) | | 48.11 .. 50.52 | | 47 .. 53 | buffer at T/100, schematic, 30 samples (CI-15: 48.11 .. 50.53) |
| **logic_bench** failures / **calibration_fails** / **reset_known** | 0 / 1 / 0 | | | 0 / >= 1 / 0 | logic: 43 cocotb cases around the model (15 lock steps judged by docs/logic.md's criteria, 11 reference gaps of 1 us to 1 ms), the Icarus reset test, RTL; CI-23, 255 s of CPU |
| DCO in the centre band: amplitude at I min (V peak diff.); power (mW); coarse switch off-state peak \|Vgs\| (V) | 0.954; 8.02; 2.08 | 0.877; 8.00; 1.98 | 1.006; 8.42; 2.17 | 0.8 .. 1.4; 5 V device | blocks, extracted (1.02 / 0.97 / 1.05 V) |
| DCO start-up loop gain: band 0 (I min); centre band (I max); band 63 (I max) | 3.29; 2.39; 1.80 | 2.53; 1.90; 1.18 | 4.15; 2.93; 2.55 | > 1 starts; 2 planned at ss (signoff/pending: dco_startup_margin) | blocks (benches/dco_startup.sp, small signal), extracted with the metal |
| DCO settled amplitude (V peak diff.): band 0 (I min); centre band (I max); band 63 (I max) | 1.155; 0.936; 0.695 | 1.078; 0.860; 0.387 | 1.206; 0.987; 0.885 | the divider at band 63's, the buffer at 0.85 V | blocks (benches/dco_amp.sp, kick start, T/50), extracted with the metal |
| the bank's tank metal, differential (ohm): RC ladder of the combs / the lumped resistors | 0.856 / 0.860 | 1.368 / 1.369 | 0.537 / 0.545 | within 3% | blocks (benches/bank_rails_ac.sp, .ac at 3.2 GHz, the kit's metal models) |
| divider delay (ns) / power (mW) at 3.2 GHz; divides 2.6 (at band 63's amplitude), 3.2, 3.8 GHz | 0.69 / 3.51; yes | 0.90 / 3.26; yes | 0.53 / 3.93; yes | R12 | blocks, schematic (0.62 / 3.18 at tt, one driver) |
| detector: ref to early_raw (ns); div's slope at its pin (mV/ps); wrong signs at +-20 .. +-0.01 ps | 0.21; 40.7; 0 | 0.28; 28.9; 0 | 0.15; 50.5; 0 | 0 wrong signs (R22) | blocks (bbpd, the divider's own detector driver), schematic (wrong signs 1 / 0 / 1) |
| P bank delay after the sampling edge (ns) | 0.51 | 0.71 | 0.36 | R1 | blocks (pbank_delay), schematic |
| bias: ib_dco (uA) / power (mW) | 50.3 / 0.27 | 53.7 / 0.28 | 49.7 / 0.28 | +-20% | blocks, schematic, CI-23, into the product's diode (CI-19, into a W 2 / L 0.5 diode: 49.5 / 52.7 / 49.1) |
| logic power (mW); setup slack, slow corner / hold slack, worst corner (ns); route violations | 5.37; +0.211 / +0.141; 0 | | | <= 36; >= 0 / >= 0; 0 | flow, CI-30 (below), RTL through ORFS |
| coarse bank alone: all-on over all-off capacitance | 2.220 | 2.357 | 2.073 | >= 2 (coarse_bank.toml) | bank, extracted (Magic's netlist) |

## History and figures moved out of the netlists and the model (house style)

The netlists in `spice/`, the RTL and the model now keep the design and short reasons for
their sizes; what their comments said of earlier sizes, dated runs and bench figures is kept
here, as the comments stated it (run, bench, corner and date as they named them; schematic
unless said).  No circuit changed in that pass: a comparison of every card of every
`spice/*.sp` file with comments and blank lines stripped read 13 files, 0 differing, against
the commit before it, and an .op of all thirteen files together gave the same node voltages.
The RTL's moved text is in docs/logic.md.  Corrections found on the way are marked.

### benches/dco_tune.sp (its results header, moved in the model and reach issue's house-style pass)

As the deck's header stated them (schematic; dates and runs as it named them):

```
Results of its earlier form (25 ns start, T/200, tail gate not settled; schematic, by hand
2026-12-22, pk = 5 around pb = 68; spice/pbank.sp of
0.5 um difference cells, dl 35 nm; the P unit against benches/fine_unit_cv.sp at the tank's
own common mode, 1 V peak, on 2.47 pF):
  tt band 27: f 3.16613 .. 3.22515 GHz, I LSB 14.41 kHz; P step 152.0 kHz, 30.41 kHz a unit;
    zero control -0.16 kHz; .ac 151.8 kHz (30.36 a unit, 0.2% below); C-V 45.86 aF = 29.70
    kHz at vcm 1.17 (the transient's unit 2.4% above); amplitude 1.023 V (I min), 1.000 V
    (I max); tank common mode 1.168 V; DCO 4.38 mA, 7.88 mW; off switches' peak |Vgs| 2.10 V.
  ff band 41: f 3.19671 .. 3.25860 GHz, I LSB 15.11 kHz; P step 154.2 kHz, 30.84 a unit;
    zero control -0.08 kHz; .ac 157.7 kHz (31.54, 2.3% above); C-V 46.77 aF = 30.30 kHz at
    vcm 1.28 (1.8% below); amplitude 1.060 V; common mode 1.278 V; peak |Vgs| 2.19 V.
  ss band 14: f 3.14293 .. 3.19825 GHz, I LSB 13.51 kHz; P step 144.1 kHz, 28.82 a unit;
    zero control 0.80 kHz; .ac 149.4 kHz (29.88, 3.7% above); C-V 44.12 aF = 28.58 kHz at
    vcm 1.05 (0.8% below); amplitude 1.042 V; common mode 1.048 V; peak |Vgs| 2.03 V.
Earlier runs of this deck: with the crossing times taken as absolute measure results (7
digits) the windows came in 13 kHz steps and the zero control read 6.5 kHz (tt) and 1.6
kHz (ss); with the default reltol and bypass the 2.5 ns blocks wandered +-15..30 kHz.
With the tail gate settled (benches/dco_settled.inc), tstart 14 ns and T/100 (2026-12-22,
schematic): tt band 26 (by hand): P step 142.2 kHz, zero control +0.41 kHz, 174 s of CPU; the
same deck at T/200 read 144.4 kHz and -0.41 kHz in 310 s, at T/140 145.1 kHz; the P windows
wander +-5 kHz at every step, so the step reads within ~2%.  ss band 14 (blocks bench): P
step 146.2 kHz (.ac 149.9), zero control +1.52 kHz, f 3.20414 .. 3.14839 GHz (trap's -242
ppm taken out, then in the deck), 137 s of CPU.  Before the tail gate was settled, the windows crept +7.8 kHz
each (tt band 26: the polynomial weights cancel such a drift) and the settled DCO ran
3.5 MHz higher than the creeping one (benches/dco_settled.inc).
CPU before (25 ns start, T/200): 329 s at tt (blocks bench, 2026-12-22, a quiet machine);
887 / 924 / 860 s at tt / ss / ff by hand with the machine loaded ~10 on 8 cores.
```

### dunestrobe/bench_loop.py (its notes on what was run for its choices, moved in the same pass)

```
---- notes: what was run for these choices (this issue, tt, 2026-12-22, schematic; the machine
shared with other runs, load 7 to 10 on 8 cores, so CPU seconds read high) ----------------
- Step.  Trap at T/50 (6.25 ps at 3.2 GHz) for the fit and the transistor run.  The run reads
  its own DCO frequency at its own step before it starts, so trap's offset (-pi^2/(3 N^2),
  -1306 ppm at N = 50) sits inside the integral code it sets; the settling run's model gets
  the fit with the offset taken out (fit_states).  loop_fit at band 27 at 6.25 and 3.125 ps
  read the same window 1075 ppm apart, where trap predicts 979; after the correction they
  differ by 96 ppm (0.3 MHz, ~20 LSB).  The transistor run at half the step: see "The step,
  again" below.  Its first try, before the start was right: with the earlier start (code
  read at 28 ns, bbpd threshold) the run at 6.25 ps slewed 2.35 ps a cycle before the step
  (not in lock), the one at 3.125 ps (2306 s of CPU, 90525 steps) held a 4.9 ps pp limit
  cycle and corrected the step (-21.7 ps, moved 17.1, back in 9 cycles).
- CPU (ngspice's own rusage, s): dco_bands_ac ~72; loop_fit 134 (band 26, 6.25 ps, 6927
  steps); pbank_delay ~15; divider ~90; settling run 578 at 50 ps (362455 steps, band 26,
  stop at 12.43 us; at 100 ps 559 s, 339113 steps, but another course: see SETTLE_TMAX; the
  edges set most steps, XSPICE holding trtol at 1); transistor run 1248 at 6.25 ps with a
  start at 28 ns (50301 steps to 282 ns), 1606 with the threshold search from 16 ns (to
  333 ns).  The whole bench: 2457 s of CPU and 29.5 min of wall with the bbpd bench in it
  (~6.9 min of wall, now left out: the run's own search reads the threshold in the IP).
- The start.  A start read at 28 ns at the bbpd bench's threshold (+16.3 ps at the pins)
  slewed 2.3 ps a cycle through eleven cycles, the DCO ~0.75 MHz fast at the P state the loop
  held (the code read while the DCO was still creeping; loop_fit at 12 ns read its plo
  windows +0.67 then +0.13 MHz apart); the judge failed it (pre-step slope -2.35 ps a cycle),
  as R14 asks.  With the threshold searched in the IP from 16 ns (17.46 ps, bracket 16.86 ..
  18.06; the bbpd bench reads 16.25) and the code read after it at ~76 ns, the run started
  at +17.9 ps and held a limit cycle of 2.0 ps pp about +12 ps (slope 0.02 ps a cycle);
  the 20 ps step read -22.1 ps, moved back 15.6 ps over edges 5..10 and re-entered the
  band after 10 cycles.
- Model match (R8).  That run corrected at half the model's rate (model_error_pct 54.7)
  because its bank was tied to the wide codes of B +- 4k (88 / 48, 40 units; a tran_lines.inc
  written before dco.wide_codes took the RTL's B +- min(8k, 59)) while the logic and the model
  stepped 108 / 28 (80 units); the deck's own start also took the P state as 4k (now the
  parameter hw).  Its cycles read f(plo) - f(phi) = 1.134 MHz = 40 x 28.3 kHz (fit: 29.2), a
  clean bang-bang (one threshold explains all 26 decisions) at 12.15 ps, 5.3 ps under the
  probes' 17.46.  The model of that case (h 20, the loop's threshold, the run's start and
  limit-cycle phase: model_step) reads 8.6%.  The limit cycle's phase at the step alone moves
  the figure 7 .. 25% (a 3% change of the P unit flips it), hence model_step's parity.
  The bench run of 06:57 UTC (bank at 108 / 28, current cells): a wide step of 2.25 MHz in
  the loop (fit 2.28) once a steady drift of the transistor DCO, -41 kHz a reference cycle
  (-4.1 kHz/ns, also before the start), is fitted out; the model without the drift reads
  21.7%, with it ~16% (by hand): the drift is the DCO's, not the model's (see the report).
  That drift was ngspice's device bypass in the transistor deck (benches/loop_tran.sp), which
  also ran the DCO 85 MHz low once the tail gate had its RC filter; without bypass (runs of
  14:00 UTC, signoff sim, tt and ss): locked, model_error_pct 25.6 / 28.8.  The run's DCO
  sat +151 / +70 kHz off 3.2 GHz at B before the step (its start reads one 3 ns window,
  which wanders +-0.2 MHz), so it recovered at ~3.0 ps a cycle where the model, centred,
  took ~3.7; the model started at the same offset (centre_offset over the pre-step cycles):
  11.3 / 23.3% from the same runs' records (by hand, /tmp script, not a bench run).  The
  rest at ss is the bang-bang's parity: edges where run and model lie 0.2 to 0.9 ps either
  side of the threshold and decide apart (edges 3 and 23 at ss).
  After the DCO's files took the wire-load rule (runs of 15:15 UTC): 21.2 / 8.7 / 49.4% at
  tt / ss / ff; the run's DCO creeps +18 / -3 / +38 kHz a cycle (the tail gate's filter
  relaxing from its DC point), and the model that creeps as the run did (centre_offset's
  linear term) reads 2.7 / 8.0 / 27.3% (CI-4).  At ff the courses after the step agree within
  1.3 ps; the first edges' limit-cycle parity moves the pre-step line.
- The tail gate settled.  A bench element (benches/dco_settled.inc) holds the DCO's tail gate
  at the diode's voltage until 12 ns, before the first stop; the chip's DCO has run for the
  logic's SETTLE by then.  Single-bench loop runs (2026-12-22, 17:45 to 18:50 UTC): the run's
  DCO creeps +0.3 kHz a cycle at ff (was +38) and -1.5 at tt (was +18); model_error_pct 9.4
  at ff (was 27.3) and 12.9 at tt (was 2.7); transistor run 734 s of CPU at ff, 562 at tt.
- The step, again (ff, that run's start and band 42, by hand; each twin with the integral
  preset moved by trap's offset at its step, as the bench's fit at that step would): at
  8.33 ps (T/37.5) the run read the same course (step seen -19.08 ps, moved 22.26, back in 5
  cycles; 6.25 ps: -19.07, 21.93, 5; model_error_pct 8.2 against 9.4) but took 783 s of CPU,
  not less than the 6.25 ps run's 734: the run's steps are set by its edges, not by tmax.
  At half the step, 3.125 ps (the same start, 940 s of CPU): step seen -19.23 ps, moved 20.63,
  back in 5 cycles, wide step 2267 kHz (6.25 ps: 2272), pre-step limit cycle 3.22 ps pp
  (3.36), model_error_pct 9.34 (9.40): the run at 6.25 ps is good enough for its figures.
  6.25 ps stays.
- The start and the solver, again (2026-12-23, docs/failures.md, "CI within its budget"): the
  run starts at the detector bench's threshold and reads its DCO's code over 15 .. 18 ns
  (nth = 0: the probes' ~80 ns are gone), with KLU and trtol kept at 7 (xtrtol); the tt case
  in 497 s of CPU with the probes, not 806, and 43 933 time points without them.
```

### spice/bias.sp

Figures (benches/bias.sp, slow 200 us and fast 10 ns supply ramps, outputs into NMOS diodes
"like dco_core's and div2_cml's"):
- ib_dco / ib_div = 49.5 / 50.0 uA at tt, 52.7 / 53.3 uA at ss (125 C, res high), 49.1 /
  49.5 uA at ff (-40 C, res low); 0.27 to 0.28 mW; starts on both ramps at every corner,
  ib_div passing 25 uA at vdd = 1.20 (tt), 1.07 (ss), 1.27 V (ff).

History:
- The start injector MNS pulls the PMOS gate pg to vss, not to ng: "the start then needs only
  vdd > VSG(MP3) and not VSG(MP3) + VGS(MN1) (see the report of benches/bias.sp at ff,
  -40 C)" (already in "Design failures", section "Bias and detector": started only at 1.62 V at ff).
- The head said ib_div drives "div2_cml's NMOS diode (its comment: 50 uA nominal into a W 4 /
  L 0.5 diode, ~0.9 V)"; div2_cml's diode is W 4 / L 0.3 (0.81 V at 50 uA, tt, its own comment).

**Correction**: MPS's comment read "W 0.42 / L 10 (~1 uA at |VGS| = vdd)" and "The static
cost of the start-up leg is MPS's ~1 uA", but the device is L 20; an .op of spice/bias.sp at
tt into NMOS diodes of W 10 / L 1 and W 4 / L 0.3 (a deck in /tmp, ngspice 0.2 s) reads MPS
0.545 uA (MNK the same, su 4.7 mV, MNS 8.6 fA), ib_dco 50.25 uA, ib_div 50.11 uA.  The file
now says "W 0.42 / L 20: ~0.5 uA".  MNK's comment read "~5.5 uA/um x 1 um" for a W 2 device;
it now says only that MNK can sink ~20 times MPS's current.

### spice/dco_core.sp

Figures, start-up loop gain -Re(Ycore)/Re(Ytank) = gm_neg*Rp at the small-signal resonance
(benches/dco_startup.sp, bias from spice/bias.sp):
- Before the tail gate filter: tt band 0: 3.56 (Rp 235 ohm, gm_neg 15.1 mS), band 63: 2.24
  (Rp 147 ohm); ss band 0: 2.82 (Rp 222 ohm, gm_neg 12.7 mS), band 63: 1.59 (Rp 125 ohm: the
  lowest Q, all 63 ss switches on at Q ~28); at the band that holds 3.2 GHz: ss band 13: 2.39
  (Rp 188 ohm, 12.7 mS); tt band 27: 2.81; ff band 43: 3.34.
- With the tail gate filter and the W 10 / L 1 tail (schematic, 2026-12-22): tt band 27: 2.81
  (tail 4.36 mA at .op, tail drain 0.35 V, gate 0.78 V); ss band 13: 2.38 and band 63: 1.62
  (tail 4.52 mA, drain 0.27 V); ff band 43: 3.37 (4.36 mA, drain 0.46 V).
- Large signal (benches/dco_tune.sp, I min, before the filter): tt band 24: 1.05 V
  differential peak, tail 4.35 mA, DCO supply 4.37 mA, 7.86 mW; ss band 14: 1.01 V, 4.54 mA,
  7.79 mW; ff band 41: 1.07 V, 4.37 mA, 8.27 mW.
- Before/after the filter and the longer tail, benches/dco_isf.sp's window before the kicks
  (I code 2048, P 68; schematic, 2026-12-22, run outside the benches; differential peak, DCO
  supply current, f): tt band 27: 1.017 V, 4.38 mA, 3.1942 GHz -> 1.067 V, 4.59 mA,
  3.1878 GHz; ss band 13: 0.993 V, 4.56 mA, 3.1866 GHz -> 1.045 V, 4.78 mA, 3.1802 GHz; ff
  band 43: 1.046 V, 4.38 mA, 3.2111 GHz -> 1.098 V, 4.63 mA, 3.2041 GHz.  "The L 1 tail mirrors
  closer to its ratio, +5% current; f moves down 6 to 10 MHz: the blocks bench's band table
  re-measures it."  The amplitude then settled within ~8 ns of the start kick (tt: 1.066 V at
  7.8 ns, 1.067 V at 29 ns); before, the kick's overshoot decayed through the tail gate with
  tau ~4.5 ns (1.04 V at 6 ns to 1.015 V at 25 ns).
- Tail gate filter now (one res_high_po_0p35 of l 135 um, ~125 kohm, pole ~100 kHz, tau
  ~1.6 us): tail within 1% 9.5 / 11.3 / 8.2 us after a supply ramp at tt / ss / ff
  (benches/dco_startup.sp, 2026-12-22), inside the logic's SETTLE of 1500 cycles (15 us).  Its
  own thermal noise, sqrt(4kTR) ~45 nV/rtHz, is filtered by the same pole.
- The filter's C: with 10 Mohm the pole read 1.19 kHz (.ac, tt, 2026-12-22, run outside the
  benches); "with 125 kohm ~100 kHz".  The 90 tail gates' Cgg read 5.0 pF at the .op.
- NMOS pair: gm ~16.5 mS at ~2 mA "(ss/125 C, .op in benches/dco_startup.sp)" (the figure is
  kept in the file, the source moved here).

History:
- Tail: "W 10 / L 1 (was W 5 / L 0.5 until the noise estimate of 2026-12-22: the tail's own
  flicker was the second source, L(1 MHz) -93.5 dBc/Hz; W*L x4 cuts its 1/f current noise ~4x
  (~6 dB) at the same W/L, so the same Vov ~0.2 V and drain headroom; L 1 also raises the
  output resistance).  (The filter below turned out to do most of it: the 'tail' group's
  -93.5 dBc/Hz was mostly the diode's own noise copied x90; with both, the group reads
  -114.7 dBc/Hz at 1 MHz, dunestrobe/noise.py, tt, schematic, 2026-12-22.)"
- Tail gate filter: "The bias block's noise reached the tank x90 through this mirror (L(1 MHz)
  -86.5 dBc/Hz, 1.67 of the 1.80 ps rms estimate at tt without a filter).  First attempt
  (2026-12-22): 10 Mohm, pole 1.19 kHz: 0.249 ps rms, but the tail took 835 us to settle within
  1% at power-up (tt), against the logic's SETTLE."  Power-up with that first filter: the tail
  current reached 50% in 294 us and settled within 1% in 835 us at tt (ss 337 / 1011 us; ff
  250 / 690 us) after a 10 ns supply ramp (benches/dco_startup.sp, copy S), far beyond the
  logic's SETTLE; then the 125 kohm filter (pole ~100 kHz) and SETTLE = 1000 cycles (now 1500
  in the logic's contract) "see tail_settle_us in that bench".
- The old file gave the filter's reason as "-20 dB at 1 MHz, where the loop (bandwidth
  ~6 MHz) stops suppressing the DCO's noise"; design review R24 shows that reasoning does not
  hold (the loop still suppresses 14 dB at 1 MHz).  The file now gives the settling reason
  and cites R24 as open.
- NMOS pair: "W 60 gave 9.9 mS and a triode tail at ss (loop gain 1.13)" ("Design failures", section
  "DCO (core, coarse bank, tank)", as W 60/100 pairs).

### spice/coarse_bank.sp

Figures, one unit (benches/coarse_unit.sp, schematic at W 90, 2026-12-22 after R19's fix, run
outside the benches; one unit has one feed set either way, so they match the earlier run;
differential, AC at 3.2 GHz, 0.9 V common mode):

| corner | on fF | off fF | step fF | Q on | Q off |
|---|---|---|---|---|---|
| tt | 26.50 | 11.07 | 15.43 | 52.2 | 117 |
| ss | 30.59 | 11.94 | 18.65 | 28.5 | 127 (ss/1.71 V/125 C, cap high: Q on < 40 here) |
| ff | 22.74 | 10.20 | 12.53 | 89.6 | 108 |

Figures, whole bank, all on / all off, differential, AC at 3.2 GHz:
- Schematic at W 90 (benches/bank_ratio.sp, 2026-12-22, run outside the benches): tt 1681 /
  707 fF (on_off_ratio 2.377, Q 47.4 / 118.8); ss 1940 / 762 fF (2.546, Q 25.9 / 128.7); ff
  1443 / 653 fF (2.211, Q 81.3 / 109.3).
- With the tank rails at the wire-load rule's 54 fF a side (R15): tt 1698 / 724 fF (2.345), ss
  1957 / 779 (2.512, Q on 26.1), ff 1460 / 670 (2.181) (signoff run of coarse_bank.toml).
- This netlist at W 90 without wire loads: tt 1671 / 687 fF (2.434, run outside the benches).
- The drawn bank (layout/coarse_bank.py; bank bench on Magic's extraction, signoff run of
  signoff/coarse_bank.toml, 2026-12-22), W 50: tt 1841 / 829 fF (on_off_ratio 2.220, Q 26.4 /
  84.9), ss 2081 / 883 (2.357, Q on 13.9), ff 1606 / 775 (2.073, Q on 47.1).  "At W 50 the
  bank's all-on Q is 26 (tt) and 14 (ss), under the 40 planned (signoff/pending:
  coarse_q_ss)."
- Bias-node settling (benches/coarse_unit.sp, transient, bits 0 and 5 switched together from
  kit buf_2 cells; time from b's 50% crossing until gi and na stay within 1% of vdd of their
  end values), on / off: tt bit 0 113 / 71 ns, bit 5 118 / 74 ns; ss bit 5 141 / 88 ns; ff
  bit 5 101 / 63 ns.
- Feeds: off-state unit Q 117 at W 90, 58 at W 50 (tt); a unit's nodes settle to 1% in
  ~110 ns at W 90, ~71 ns at W 50 (tt, benches/coarse_unit.sp, schematic).
- In the DCO (benches/dco_bands_ac.sp, tt, small-signal) the coarse LSB is 13.3 MHz at band 0
  and 7.5 MHz at band 63; ~10 MHz near 3.2 GHz.

History:
- Switch width: the drawn bank read on_off_ratio 1.770 / 1.866 / 1.674 (tt / ss / ff) at
  W 90, under the row's 2.0 (the switch's comment: "1.77 / 1.67 / 1.87 (tt / ff / ss)").  The
  extraction adds, a unit, ~8.7 fF between na and nb (the li and met1 stripes of the switch's
  ten fingers), 4 to 5 fF from gi to each, 3 to 5 fF from each to the substrate, and 2.6 fF a
  side between each MIM's plates beyond its capm.  W 70 read 1.83 at ff, W 60 1.93, W 50 2.07
  (bank bench on Magic's extraction at each width, 2026-12-22).  "The figures above this
  block are of the schematic at W 90, before the bank was drawn."
- Drivers: "with one minimum inverter (~3 kohm) bit 5's 32 units settled 2.5 times slower than
  bit 0 (benches/coarse_unit.sp, tt, b5 from a kit buf_2, before this sizing)"; "with the
  earlier deck (one feed set a bit, minimum inverter) bit 5 was not within 1% at 298 ns after
  either edge at tt (bit 0 111 / 70 ns), as R19 found."
- "The Cw_* estimates of the schematic until the bank was drawn are in git history."
- The old head placed R10 in the head ("R10: off, na/nb sit at VDD plus ~0.8 of the
  single-ended tank swing ..."); it now stands beside the switch.

### spice/ibank.sp

Figures:
- FIXED (unswitchable) differential capacitance, every line at 0 (benches/fine_bank_cv.sp,
  1 V peak differential, wires included): 39.0 fF at tt, 38.7 ss, 39.1 ff.  Span (code 4095
  less code 0): 85.9 fF tt = 55.7 MHz on 2.47 pF (85.1 fF ss, 87.0 fF ff); mean LSB 20.99 aF =
  13.6 kHz tt (20.78 aF ss, 21.25 aF ff).
- I LSB alone (benches/fine_unit_cv.sp, one b0 cell, 1 V peak diff, vcm 0.9 V, on 2.47 pF):
  tt 21.4 aF differential, 13.8 kHz; ss 20.8 aF, 13.5 kHz; ff 22.1 aF, 14.3 kHz (I LSB / P unit
  0.46 tt, 0.45 ss and ff).
- 64-LSB carry, code 64 less code 63 (benches/fine_bank_cv.sp), in mean LSB: 1.48 tt, 1.23 ss,
  1.86 ff: monotonic at all three corners without mismatch.
- C(L) slope (benches/fine_length_cv.sp): straight over 0.50 to 1.62 um, 2.389 aF/nm a side at
  tt, 2.368 ss, 2.404 ff (+-0.8%), the same at the 35 nm of the 2-LSB cell (2.389 / 2.383 /
  2.395), while 0.15 to 0.17 um moves 2.41 / 2.13 / 2.73 (-12% / +13%).
- Thermometer unit (L 1.175 um): inverted-minus-depleted step 64.4 LSB at tt, 64.0 ss, 65.1 ff
  (benches/fine_length_cv.sp, therm_over_2lsb x 2).
- Mismatch (benches/fine_unit_mm.sp, tt, kit mismatch on, seed 11, 30 samples, vcm 0.9 V, 1 V
  peak; the deck as a control loop, 2026-12-22, other draws than its unrolled form): I LSB
  mean 21.0 aF, sigma 6.1 aF differential (the LSB's DNL ~0.3 LSB rms); the 64-LSB carry (one
  thermometer unit on, the six binary cells off) mean 40.3 aF (~1.9 LSB), sigma 19.2 aF
  (~0.9 LSB), smallest of 30 samples -7.6 aF: NOT monotonic in one of 30 (the unrolled deck's
  draws: smallest 9.5 aF).  "With 63 carries a bank, a 64-LSB unit nearer 66 LSB (L ~1.19 um)
  would be needed for 3 sigma; not changed here (open)" (kept in the file as an open point,
  without the figures; it is on no pending list).
- Common mode: at the core's DC common mode (~1.0 V tt) the LSB is 22.1 aF = 14.3 kHz tt
  (benches/fine_unit_cv.sp -p vcm=1.0), 3.5% over 0.9 V.

History:
- 1-LSB cell: "With no outn pair the outp channel current (~16 uA at 3.2 GHz) bounced the
  inv_1-driven line and the cell read 27 aF instead of 21 (tt, benches/fine_unit_cv.sp, first
  run)" ("Design failures", section "Fine banks (ibank, pbank)").

### spice/pbank.sp

History (design review R18, second review case 1; benches/pstep_mm.sp, 30 samples, seed 11,
build runs 2026-12-22; the narrow step at the trim's k, target 140 kHz, against 120 .. 180):
- Attempt 1, the bank as it was (127 units of minimum devices, L 0.19/0.185 against 0.15, one
  unit's sigma ~7 aF of ~47): 115 .. 180 kHz, sigma 14.3 kHz, 2 of 30 outside (the trim's k
  fell to 4 in three samples; the bench then at vcm 1.0, 0.52 V a side, a 1 ohm drive,
  0.648 kHz/aF, units 0..3 each its own devices); the final bench on that bank (tank's swing
  and common mode, 0.663 kHz/aF): its unit reads 32.7 kHz there, so k = 4 in all 30 and the
  step 124.8 .. 140.6 kHz, mean 130.7, sigma 3.7: inside, 4.8 kHz from the floor.
- Attempt 2, these cells with dl 40/35 nm: sigma 5.7 kHz (139 .. 162 kHz; vcm 1.0, 1 mohm),
  but the unit read 33.8 kHz in the DCO (benches/dco_tune.sp, tt band 27, a run whose windows
  were later found 13 kHz coarse), near the trim's 4/5 boundary (140/4.5 = 31.1).
- Attempt 3, dl 35 nm both sides (this file): tt 145.1 .. 157.3 kHz, mean 151.4, sigma 3.1 kHz,
  0 of 30 outside, k = 5 in all (the bench at the tank's 1.02 V peak and 1.17 V common mode,
  0.663 kHz/aF from the DCO bench); ff (band 41's tank): 149.8 .. 157.4, sigma 1.9.
- "A group built as one cell of 2^g x dl has the mismatch of 4 devices, where 2^g minimum
  units had 4 x 2^g: the 4-unit group's sigma fell from ~15 aF to 0.7 x 4 = 2.9 aF at tt."
- Trim boundary: "The DCO bench's unit (30.4 kHz tt, 28.8 ss, 30.8 ff) sits 2.3% / 7.4% / 1.0%
  under the 4/5 boundary of the 140 kHz target (31.1 kHz): k = 5 at every corner, but at ff a
  1% trim error flips it to 4 (~123 kHz).  A 150 kHz target moves the boundary to 33.3 kHz
  (k = 5 with 7.4% margin at ff, and 5.2 at ss): a logic change (the trim's constant
  1102 -> 1180)."  (A proposal, not built; the lead may want it on the pending list.)
- Fixed MIM pair: "keeps the bank's load on the tank at B = 68 where the 127-unit bank of
  minimum devices had it (that bank read 64.26 fF differential at code 68, the dl 40/35 cells
  25.93 fF without these and 64.37 fF with them: a C-V deck of both banks at 1.04 V peak, vcm
  1.0, tt, 2026-12-22, run outside the benches), so the DCO's band table stays put."
- Drivers: "sized for the 127 minimum units this bank had, ~1.5 fF a unit a line, ~100 fF for
  the 64 group; the cells now load each line less, ~50 fF for group 6's cb"; "group 6's cb line
  ~50 fF (8 cells), less than the 64 minimum units' ~100 fF it replaces; the drivers below are
  unchanged."

Figures:
- FIXED (unswitchable) differential capacitance, every line at 0 (benches/fine_bank_cv.sp, tt,
  1 V peak differential, vcm 0.9, wires included): 60.7 fF (the 127-unit bank: 59.7 fF).
  Switchable: 127 units, 5.27 fF at tt (41.5 aF a unit, 26.9 kHz on 2.47 pF).
- P unit (benches/fine_unit_cv.sp, pbank_cell, 1 V peak diff, vcm 0.9, on a 2.47 pF tank): tt
  42.1 aF differential, 27.3 kHz; ss 41.6 aF, 26.9 kHz; ff 43.0 aF, 27.8 kHz; tt at vcm 1.0:
  44.0 aF, 28.5 kHz.  tt at vcm 1.17 (the tank's common mode in benches/dco_tune.sp, band 27):
  45.9 aF = 29.7 kHz on 2.47 pF; the DCO bench reads 30.41 kHz (transient) and 30.36 (.ac); ff
  at 1.28: 46.8 aF = 30.3 kHz against 30.84 / 31.54 in the DCO (ff band 41); ss at 1.05:
  44.1 aF = 28.6 kHz against 28.82 / 29.88 (ss band 14).
- I LSB / P unit (same bench): 0.505 tt, 0.498 ss, 0.516 ff at vcm 0.9, 0.498 tt and ff at the
  tank's common mode (the cells are drawn at exactly 1 : 2).  In the DCO the mean I LSB over
  the P unit reads 0.474 tt, 0.469 ss, 0.490 ff (benches/dco_tune.sp).
- Mismatch of one unit (benches/fine_unit_mm.sp, tt, seed 11, 30 samples, vcm 0.9, 1 V peak):
  40.8 aF, sigma 7.5 (18%); at the tank's 1.17 V (benches/pstep_mm.sp): sigma 2.95 aF (6.5%).
- The C(L) slope's source: benches/fine_length_cv.sp (the figure ~2.39 aF/nm stays in the file).

### spice/div2_cml.sp

Figures (benches/divider.sp, 1.0 V peak differential from 100 ohm a side, 50 uA):
- Divides 2.4, 2.6, 3.2, 3.8 and 4.2 GHz at tt, ss and ff; 1.5, 5.0 and 5.5 GHz at ss; 1.5 GHz
  at ff; 2.6 and 3.8 GHz at ss with 0.8 V of swing; 3.8 GHz at ss with 40 uA ("it still divides
  5.5 GHz at ss/1.71 V/125 C").
- Supply current 1.22 mA at tt with the 50 uA of ibias (1.20 ss, 1.20 ff; 1.42 mA at ff with
  60 uA).  Delay from the input's falling zero crossing to the output's crossing: 33 ps tt,
  41 ps ss, 27 ps ff (3.2 GHz).

History ("Design failures", section "Divider and buffer", has both):
- "At ss/125 C plain nfet_01v8 pairs of W 3 ran at gm/ID ~4 and a hold gain ~1.2, and the
  divider sat at its balanced point at every frequency."
- Clock bias: "at 0.6*vdd the tail sat at 0.13 V, in triode".

### spice/tspc_div2.sp

Figures (benches/div_tspc.sp, 25 ps clock edges through 100 ohm, loaded by a second stage):
- Toggles at 2.2 GHz at tt, ss and ff, and up to 5.5 GHz at ss (at 6 GHz it skips edges);
  0.074 mA at 2.2 GHz, ss.  In benches/divider.sp the four stages draw 0.11 mA at tt.

### spice/bbpd.sp

Figures (schematic; benches/bbpd.sp with seven mux2 S pins on early_raw, and
benches/pbank_delay.sp with spice/pbank.sp on a tank-like load):
- clk -> early_raw, clear decision: 0.20 / 0.26 / 0.15 ns rising and 0.23 / 0.32 / 0.17 ns
  falling (tt / ss / ff); clk -> early 5.27 / 5.36 / 5.19 ns, settled 4.59 / 4.46 / 4.68 ns
  before the logic's next rising edge; ref edge -> slowest mux2 output 0.49 / 0.68 / 0.35 ns
  (0.049 / 0.068 / 0.035 reference cycles), -> slowest group line 0.76 / 1.03 / 0.58 ns.
- Threshold at the pins: div crosses 24.8 / 43.2 / 5.7 ps after ref.  Correct decisions at
  threshold +-20, +-1, +-0.1, +-0.01 ps at every corner; at +-0.001 ps one side repeats the
  previous decision (memory < 0.01 ps).  Near the threshold clk -> early_raw grows ~0.08 to
  0.14 ns a decade (0.52 / 0.70 / 0.35 ns at 0.001 ps).
- Noise and offset in time (an estimate, not a noise run): div's slope at the threshold, 29 to
  51 mV/ps at the pin from the divider's own detector driver (benches/bbpd.sp), turns the
  latch's input noise (kT/C of ~5 fF integration nodes, ~1 mV) into ~0.02 to 0.035 ps; its
  offset (pair mismatch, ~10 mV sigma) is a static time offset of ~0.3 ps; "the threshold sits
  at div's pin crossing 6 to 43 ps after ref's, benches/bbpd.sp".
- A complement from an inverter would move the zero crossing by half that inverter's delay
  "(~35 to 50 ps, FO4 table)".

History ("Design failures", section "Bias and detector", has part of it):
- Reference level: at vdd/2 with div low the vref device's ~0.25 V of overdrive "made that
  decision ~0.23 ns slow (benches/pbank_delay.sp, first cut)".
- Bypass: "with 35/65 um resistors and 2 x 10 x 10 um MIM it shifted vref by 0.66 mV between
  the two preset decisions 3.7 ns before (tt, benches/bbpd.sp), ~0.02 ps of div's edge, seen as
  a 0.01 to 0.1 ps hysteresis in the sweep; 4x the capacitance cuts that step 4x, and half the
  resistance halves the shift a long run of equal decisions builds up (charge x 100 MHz x R)".
- Input pair: "W 2 / tail 4 gave clk->early_raw 0.30 ns at ss (benches/pbank_delay.sp); W 3 /
  tail 6: 0.27 ns."
- SR latch: "A first cut drove the PMOS straight from op/on: the latch's held state then
  coupled back (Cgd of the PMOS whose drain sat low) into the SA output during its common-mode
  dip and favoured a repeat of the last decision, a hysteresis of 1 to 20 ps (benches/bbpd.sp
  sweep, tt); see the report."
- Drivers: "PMOS W 5 (W 3 was the slow side at ss)".

**Correction**: the old head said the latch samples "div against a VDD/2 reference"; the
level is 0.65*vdd (its own section said so).  The head now says so.

### spice/dco.sp

Figures (small-signal resonance, benches/dco_bands_ac.sp, schematic, 2026-12-22, after R19's
fix of the coarse bank's feeds and before it was drawn, with the 11.85 um fixed MIMs; tt inside
the blocks bench, ss and ff run outside the benches):
- tt 3.510 GHz (band 0, I min) to 2.837 GHz (band 63, I max); ss 3.389 to 2.689; ff 3.635 to
  2.995.  The large-signal frequency (benches/dco_band.sp, tt, check bands 17, 26, 36) lies
  0.62 to 1.05% above it at I min and 0.77 to 1.14% at I max, growing with the band code; the
  blocks bench corrects the table so.
- Capacitance budget alternatives: coarse bank off ~0.83 pF extracted "(0.69 for the
  schematic)"; fixed MIM 0.47 pF "(0.58 before the bank was drawn)"; the drawn coarse bank adds
  ~1.01 pF at band 63 "(the schematic 0.99 pF)".

History, fixed tank MIMs (now 10.7 um):
- "12.3 um until the wire-load rule (design review R15) added 89 fF a side to the tank's wires
  (this file 47, coarse_bank 34, ibank 5, pbank 3.2), ~45 fF differential; 11.85 um until the
  coarse bank was drawn; 7.9 um for its first drawing (extracted, all off 1042 fF at tt against
  724 fF for the schematic with its wire loads); 10.7 um for the drawn bank at W 50 (all off
  829 fF at tt, bank bench on Magic's extraction): ~2 x 107 fF back."

### spice/cml2cmos.sp, coil.sp, divider.sp, dunestrobe.sp

No figure or history removed: labels in the house form, the wire-load rule cited by its
document's title ("Wire loads in the schematics", design review R15) instead of its file name,
and per-capacitor comments merged where two capacitors share one reason.


### The model's and the noise estimate's text (dunestrobe/noise.py, dunestrobe/bench_blocks.py)


Taken from dunestrobe/noise.py, module docstring and comments:
   (windows before the kicks; benches/dco_noise_push.sp, the older long-window form, is out of
   CI).  The tail mirror's groups (tail, tail_rc = its gate filter, bias: their noise reaches
   the tank as tail current) take their low-frequency part from it as a TABLE over the .noise
   points (two a decade, 1 kHz to 100 MHz): L(f) = push^2 S_I(f) / (2 f^2), S_I their tail
   current noise (tail_current_noise), so the gate filter's roll-off is kept (a K/f + W law
   read at 10 kHz would carry the filtered noise flat to 50 MHz).  The ISF's signed mean sees
   only the differential path and gives 2.4 times less pushing (tt: -11.9 against -28.8
   MHz/mA).
Runs at tt (schematic, 2026-12-22; CPU time user+sys, one thread, on a loaded 8-core machine).
Before the tail gate filter (spice/dco_core.sp, W 5 / L 0.5 tail, no RC): dco_isf.sp 20 + 10
  kicks at 25 / 50 fC, dco_noise.sp 16 phases, dco_noise_push.sp, bbpd_noise.sp, div_noise.sp:
  2493 s, 24.4 min wall with two workers; L(1 MHz) -85.7 dBc/Hz (bias -86.5, tail -93.5),
  1.80 ps rms (bias 1.67, tail 0.64, reference 0.21) with the blocks bench's tt parameters.
After (the tail gates behind a ~10 Mohm / ~12 pF RC, pole 1.19 kHz; tail W 10 / L 1), the
  decks cut for CI (dco_isf.sp: push windows, 1 control and 8 kicks in one 51 ns run, ISF
  fitted with 2 harmonics; dco_noise.sp: 10 phases; the 50 fC linearity run out of CI,
  `make isf-linearity`):
  `python3 -m dunestrobe.noise --corner tt` with DUNESTROBE_WORKERS=2 (load average ~5):
  559 s CPU, 6.7 min wall (dco_noise 72.5 s, div_noise 46.8 s, bbpd_noise 11.8 s, each run
  alone; dco_isf the rest, ~425 s).  The 10-kick form (62 ns) took 563 s at a load of ~4 and
  707 s at ~7: CPU time grows with the machine's load.
  ISF fundamental 21.57 s/C, dc 0.38 s/C, control 23 fs against 544 fs; push -29.3 MHz/mA
  (-4.75 MHz step for +162 uA, drift control -0.19 MHz; the ISF's signed mean -11.6); window
  A: 1.067 V peak, 4.59 mA, 3.1879 GHz;
  L(1 MHz) -113.5 dBc/Hz: tail -114.7 (its gate filter's table), tail_rc (the filter's
  resistors) -121.6, core_n -128.8, coil -129.8, core_p -129.8, coarse switches -145.2,
  bias -152.2; detector 43.7 fs, divider 153 fs;
  model.noise with the blocks bench's tt parameters (made before the filter; model as of
  07:30): 0.249 ps rms (reference floor 0.229, divider 0.070, DCO 0.065 of which tail 0.056,
  tail_rc 0.019, core_n 0.015, coil 0.013; detector 0.020).  The same sources gave 0.229 ps
  (reference 0.208) with the model as of 06:50: the loop model's sigma_e moved, not the noise.

`measure(bench)` runs the decks through a
dunestrobe.runner.Bench (the blocks bench calls it at tt only) and returns the sources dict.
    the differential path; the direct push read 2.5 times the ISF's figure at tt: common-mode
    and bias shifts move the tank's capacitance too).  'groups_isf' keeps the ISF-only figures.
REF_FLOOR = {"l_dbc_hz": -150.0, "f_hz": 100e6}   # the datasheet's stated reference condition
# The zero-charge control kicks must read under this fraction of the largest kick's shift.  Their
# floor is the crossing fit's at T/200: 14 to 20 fs in the 20- and 32-kick runs, 19 and 30 fs in
# the 10-kick run of 2026-12-22 against 558 fs (25 fC); a per-kick error sigma moves the fitted
# fundamental by ~sigma*sqrt(2/N), under 2% here.  (5% until 2026-12-22: at the floor.)

Taken from dunestrobe/bench_blocks.py, module docstring:
  outside the check bands' span are extrapolated: at tt (2026-12-22, by hand, at T/200)
  transients at bands 3 and 58 lay 0.29 and 0.62 coarse LSB below the corrected table (I min;
  0.28, 0.56 at I max), against <= 0.05 inside the span.
- last, the phase-domain model on this run's model_params.json: dj, jitter transfer, lock
  time, the narrow step at the trim's k in every band that can hold 3.2 GHz, and at tt rj.
are `make pstep-mm`), noise at ss and ff.
CPU (each deck's own, cpu.txt; CI-6 of 2026-12-22, schematic): the whole bench 768 s at tt
(noise decks included), 537 at ss, 559 at ff; the DCO bench ~160 s, the detector 143 to 148,
the three check transients (T/100) 113 to 125 together, the AC table ~30.  Earlier, at T/200
and a 25 ns start, on a loaded machine: 1908 s at tt, most of it the DCO bench.
    dj, jitter transfer, cold-start lock time, the narrow step at the trim's k in every band
    that can hold 3.2 GHz, and with noise sources the random-jitter estimate."""
    except (ValueError, KeyError) as e:
