# dunestrobe

dunestrobe is a 3.2 GHz bang-bang digital PLL on SKY130 at 1.8 V (+-5%, -40 to 125 C): the
clock and strobe source of the DQ/DQS transmit path of a 6.4 Gb/s DRAM interface PHY.  It
multiplies a 100 MHz reference by 32 with an LC DCO whose coarse bands are built of improved
differential switched-tuning units ("Realization of a voltage controlled oscillator using
0.35 um SiGe-BiCMOS technology for multi-band applications", section 3.2.3 "Switch Method"):
one NMOS spans each differential pair of MIM capacitors, with its gate, drain and source fed
through large res_high_po resistors, so an off unit holds drain and source at VDD.  Fine
integral and proportional banks of switched MOS-capacitor difference cells, a CML divide-by-2
and four TSPC stages, a sense-amplifier flip-flop detector whose latch picks the proportional
code at the bank within the reference cycle, and SystemVerilog logic at the reference rate
close the loop.

## Block diagram

```
ref_clk 100M --[kit clkbuf]--+--> bbpd: SAFF samples div32 at ref rise --early_raw--+
                             |        retime flop on ref fall --> early --+         |
                             +--> logic clock                            |         | (kit mux2
                                                                          v         |  select)
            +------------------------- logic (rtl/, ref rate) -------------------+ |
            | loop_filter (P codes phi/plo = B +- h, I accumulator 12.5 bits),    | |
            | lock_detect (runs, div32 count veto), ref_watchdog, sequencer       | |
            +--- band[5:0]  it[62:0] ib[5:0]  phi[6:0] plo[6:0] -----------------+ |
                     |          |               |                                  |
                     v          v               v                                  v
  [coil pi, Q 10] [dco_core] [coarse_bank] [ibank] [pbank: 7 kit mux2, select = early_raw]
         \_____________________ tank outp/outn 3.2 GHz ______________________/
                  |                                      |
                  v                                      v
   [div2_cml] -> [cml2cmos #div] -> [tspc_div2] x4 -> div32 (100 MHz) -> bbpd
                                         [cml2cmos #out] -> clk_out (to the TX clock tree)
  [bias: beta multiplier + start-up] -> dco_core tail, div2_cml tail
```

One block a file: `spice/` (hand-written subcircuits; the nine leaves bias, dco_core,
coarse_bank, ibank, pbank, div2_cml, cml2cmos, tspc_div2, bbpd, and the levels above coil,
dco, divider, dunestrobe), `rtl/` (synthesisable SystemVerilog at the reference rate:
loop_filter, lock_detect, band_search, ref_watchdog, ptrim, sequencer, regs (APB), dunestrobe_core,
dunestrobe_logic, and cosim_top for d_cosim; `docs/logic.md` is their cycle-by-cycle
contract), `model/` (the phase-domain model in NumPy and SciPy: the plant per reference cycle,
the logic's mirror bit for bit, the linearised loop, noise, figures), `benches/` (plain
ngspice decks), `dunestrobe/` (the bench runner, the command benches blocks and loop, the
measurement code), `tests/` (pytest, the Icarus benches in `tests/rtl/`, the cocotb bench in
`tests/cocotb/`, typed-in inputs in `tests/cases/`, the faults' patches in `tests/faults/`).

## Results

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

### The drawn coarse bank

`layout/coarse_bank.py` draws the bank with gdstk: 63 improved units in eight rows of eight
slots (row 0: bits 0, 1, 2; row 1: bit 3; rows 2-3: bit 4; rows 4-7: bit 5), each unit MIM_n,
the switch (nfet_g5v0d10v5, ten fingers of 5 um, L 0.5) and MIM_p stacked symmetrically about
its centre line, with its three res_high_po feeds beside them as serpentines of l = 100 um;
rows mirrored in pairs so that each met4 tank rail serves two rows, the two sides' rails
joined in combs that never cross (outn from the left, outp from the right); each row's drivers
at its left end.  `docs/img/coarse_bank_layout.png` shows it.  Figures from `signoff run
signoff/coarse_bank.toml` (the same in CI-11, CI-15 and CI-19: SIGNOFF PASS): DRC clean in Magic's full rules and the kit's
KLayout deck, LVS matched (netgen, 428 devices after merging), area 64 368 um2 (216 x 298 um,
the drivers' input spines included), wiring capacitance 2801 fF in all (Magic, capacitance
only), the layout fault caught by LVS.

| the bank alone, extracted (bank bench) | tt | ss | ff | limit |
|---|---|---|---|---|
| **on_off_ratio**: all-on over all-off differential C at 3.2 GHz | 2.220 | 2.357 | 2.073 | >= 2 |
| all on / all off (fF) | 1840.6 / 829.2 | 2081.1 / 883.0 | 1606.0 / 774.9 | |
| Q all on / all off | 26.4 / 84.9 | 13.9 / 79.9 | 47.1 / 91.6 | (40 planned: signoff/pending) |
| with its tank metal (the lumped estimate of `spice/dco.sp`, ohm differential): Q all on / all off | 14.3 / 38.3 (0.86) | 7.7 / 27.1 (1.37) | 25.7 / 51.5 (0.54) | (coarse_q_ss) |
| at W 90, the schematic's first width (extracted) | 1.770 | 1.866 | 1.674 | |
| the schematic at W 90 with its wire-load estimates | 2.345 | 2.512 | 2.181 | |

The drawn bank moved the DCO: at W 90 the extraction added ~0.32 pF all off against the
schematic's estimates (the switch's fingers couple drain to source by ~1 fF each), so the row
failed; the switch went to W 50 and the fixed MIM pair in `spice/dco.sp` to 10.7 um to keep
band 0 near 3.52 GHz (docs/failures.md).  The loop's rows in the table above run on the
extracted bank.

The extraction is capacitance only, but the bank's met4 rails (2 um) and met4 + met5 spines
carry the tank's current.  `dunestrobe/metal.py` takes the drawn geometry from the layout
script and weights each piece's resistance by the square of its share of the current (a tapped
rail carries less towards its end; design review R33), each side fed at mid-spine, where its
port label lies and the tank's route meets the bank: 0.873 ohm differential at the kit's
typical sheet resistance (Magic's technology file), 1.572 with the feed at a spine's end;
rails ~72%, spines 26%.  `spice/dco.sp` puts half of it on each side as one kit met4 resistor
(`bank_metal`, so it follows the res corner and temperature), an estimate, which an RC ladder
of the two combs checks in .ac in the blocks bench.  It takes ss band 63 (I max) from a
start-up loop gain of 1.40 to 1.18 and an amplitude of 0.57 to 0.39 V; wider, stacked rails
(4 um met4 + met5, 8 um spines) would leave ~0.24 ohm (the same estimate), not drawn.

### Crossings of the corners (`make crossings`, out of CI)

The locked corners hold slow devices hot at low supply with high passives (ss) and fast devices
cold at high supply with low passives (ff).  `make crossings` (dunestrobe/crossings.py) runs each
block's shortest bench once at four crossings: **ss_cold** (ss, res and cap high, 1.71 V,
-40 C), **ff_hot_low** (ff, res and cap low, 1.71 V, 125 C), **ff_rc_high** (ff, res and cap
high, 1.89 V, -40 C) and **ss_rc_low** (ss, res and cap low, 1.71 V, 125 C), on the leaf
netlist that CI simulates (the drawn bank extracted, with its metal), and prints a table of
each figure against the row or design target it serves.  The run below is of commit 361d9a1's
circuits (2026-12-23, 4 processes at once: 8.4 minutes, 2007 s of CPU: bias ~1, AC table
37 to 47, start-up 18 + 3, amplitude 21 to 27, divider 29 to 38 a frequency, detector 197 to
207, P bank 10 to 11, TSPC 1, buffer 125 to 147 for 30 samples, a crossing ~500 s).

| figure (kind) | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | target |
|---|---|---|---|---|---|
| bias ib_dco (uA) (design) | 34.8 | 71.8 | 34.1 | 77.6 | 40 .. 60: missed (signoff/pending: bias_spread) |
| DCO covered span, AC table x 1.0085 (GHz) (row, estimate) | 2.724 .. 3.482 | 2.978 .. 3.620 | 2.708 .. 3.467 | 2.988 .. 3.624 | 3.12 .. 3.28 covered |
| least band overlap (%) / narrow step k x unit (kHz) (rows, estimate) | 78.5 / 147.1 | 86.0 / 148.0 | 79.7 / 152.9 | 85.6 / 145.2 | >= 20 / 120 .. 180 |
| DCO start-up loop gain, band 63 / band 0 (design) | 1.59 / 3.03 | 1.87 / 3.28 | 1.67 / 3.08 | 1.79 / 3.22 | 2 planned, > 1 starts (dco_startup_margin) |
| DCO amplitude, band 63 at I max (V peak diff.) | 0.444 | 0.828 | 0.440 | 0.946 | |
| DCO tail at band 63 (mA) (design) | 2.90 | 6.33 | 3.05 | 5.78 | <= 5 |
| fine units: I LSB over P unit (C-V bench) (specification's text) | 0.511 | 0.500 | 0.516 | 0.498 | <= 0.5 (fine_unit_ratio) |
| divider divides 2.6 and 3.8 GHz on the crossing's own bias | yes | yes | yes | yes | R12 |
| detector: wrong signs at +-20 .. +-0.01 ps; threshold at the pins (ps) | 1; 60.6 | 0; 23.5 | 0; 5.7 | 0; 43.3 | 0 (crossing_bbpd_ss_cold) |
| P bank delay after the sampling edge (cycle) | 0.072 | 0.047 | 0.036 | 0.071 | <= 0.15 (R1) |
| buffer duty, 30 samples at 0.85 V (%) (row) | 48.23 .. 49.98 | 51.04 .. 51.84 | 49.00 .. 49.63 | 50.73 .. 51.82 | 47 .. 53 |
| TSPC toggles at 2.2 GHz | yes | yes | yes | yes | |

What stopped and was mended: the output buffer at ss_cold (15 of 30 samples gave no clock at
0.85 V, the rest 29.1 to 62.5%) and the divider's copy of it at 3.8 GHz on ss_cold's 35 uA
bias: `spice/cml2cmos.sp`'s stages went from Wn 2 to Wn 4 (docs/failures.md), and the
buffer's duty at the ss corner at -40 C, driven at the 0.78 V that the DCO gives there in the
band that holds 3.2 GHz (I at max), stays in CI as the project's row `duty_ss_cold` (30
samples, ~70 s of CPU at T/100, 2.2 s a sample).  What stays open, in `signoff/pending`: the bias's spread
(`bias_spread`: a beta multiplier goes as 1/(mu R^2), whose terms cancel at the locked corners
and add at the crossings), the DCO's start-up margin at band 63 (`dco_startup_margin`), the
fine units' ratio in the C-V bench (`fine_unit_ratio`) and one wrong sign of the detector at
ss_cold (`crossing_bbpd_ss_cold`).  Not run at the crossings: the DCO's large-signal band
table (the range and step above are the AC table's estimates), the loop, noise.  At ss_cold the
output buffer gives no rail-to-rail clock at band 63's 0.44 V (2.74 GHz; the buffer deck by hand through the crossing's header): that
band never carries the 3.2 GHz output, and the divider is driven at 1.0 V there by this target.

### The logic's flow (bench `flow`)

`flow/run.py` takes the logic (dunestrobe_logic with its registers) through ORFS on sky130hd
(CORNERS slow and fast: the kit's ss view at 1.60 V, -40 C, the slowest at or below the
product's 1.71 V, and ff at 1.95 V, -40 C; ref_clk 10 ns, div32 8 ns, their crossings bounded
by 4 ns; `early` 5 ns into the cycle), then times the routed block with its extracted
parasitics one corner at a time with a 5% derate, and reports power at the typical view with
the clocks at their periods, `early` at 0.5 a cycle and the APB inputs at 0.02 (a stated,
vectorless activity).  The detailed router takes one access point a cell pin, and the global
route's antenna repair puts diodes alone (the flow's jumpers were not kept by the detailed
route, which then routed a second time: flow/grt_antenna.tcl).  CI-30's run: setup slack
+0.211 ns at slow and +3.45 ns at fast, hold +0.141 ns, no DRC marker, antenna violation or
unrouted net, 6493 cells, 5.37 mW, **419 s of wall and 458 s of CPU** beside the analog benches
(setup_slack met at the fourth recorded attempt, docs/failures.md).  The power goal is the loop bench's analog power at tt plus this.  The
flow's `make lvs` fails on sky130hd as installed and is not run.

### CPU a corner and CI time

Each ngspice run writes its own CPU (user + sys from its rusage) to its folder's cpu.txt and
to the bench's log ("# cpu NAME = S s"), and holds one of as many slots as the machine has
cores while it runs (`dunestrobe.spice.ngspice_slot`; `DUNESTROBE_SLOTS` sets the count), so
the benches of all three corners, which signoff starts at once, never put more ngspice
processes than cores on the machine (signoff's own runs of the buffer deck are outside the
slots).  The sums of those lines in **CI-30** (seconds, a bench at a corner; the Python around
them adds a few seconds):

| bench | tt | ss | ff | its largest decks |
|---|---|---|---|---|
| blocks | 911 | 606 | 629 | DCO bench 200 / 158 / 159, detector 146 / 150 / 147, three check bands 106 .. 119, the three dividers 82 .. 94, AC table 38 .. 42, start-up gains and amplitudes at three bands 48 .. 58, P bank delay 10 .. 12; at tt the noise decks 246 (ISF 168) |
| loop | 877 | 848 | 943 | transistor run 485 / 468 / 514, settling run 239 / 232 / 269, loop fit 51 .. 55, AC table 38 .. 41, divider 29 .. 32, the detector's threshold run 18 .. 22, P bank delay 9 .. 10 |

The flow 458 s (its children's user + sys, two cores, 419 s of wall beside the analog benches),
the logic bench 145 s, the buffer deck at T/100 ~2.2 s a sample (signoff runs its 30 samples a
corner, and 30 more for duty_ss_cold), the faults 44 s of wall.  Out of CI: `make crossings`
2007 s (on commit 361d9a1's benches), `make pstep-mm` (117 s), `make isf-linearity` (198 s, two
processes).

**CI-30** (`.ci/run` in a fresh clone of commit 8401135, empty HOME, 2026-12-24, with two other
jobs of this project's design sharing the machine): coarse_bank SIGNOFF PASS, dunestrobe SIGNOFF
OPEN (the six quadrature rows on `signoff/pending`), the lock files compared (PASS), pytest 577
passed, Icarus 100 passed, the logic bench's 43 cases passed, the three faults caught, the power
goal 19.3 mW, exit 0; **16.6 minutes of wall and 5958 s of CPU** (user + sys of the whole job by
`/usr/bin/time`, apt and pip included): within the budget of 25 minutes on 8 cores and 2 hours
of CPU.  What took it back from CI-28's 10 580 s (docs/failures.md, "CI's CPU with the flow in"):
the flow's router at one access point a pin with the global route's antenna repair by diodes
alone (1208 s to ~455 s), the settling run's divided clock from XSPICE's square source at a
200 ps step (~480 s to ~240 s a corner), and the detector bench's short runs stopped at their
decision (~185 s to ~147 s a corner).  The runs before it are in docs/failures.md.

## Set-up and the two commands

The project needs, on PATH: `signoff` (the project's sign-off command; its last line is its
verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means every failing item stands on
`signoff/pending`), ngspice 45 with d_cosim, Verilator (vlnggen), Icarus Verilog, Magic,
netgen and KLayout (signoff's DRC, LVS and extraction of the drawn coarse bank), OpenROAD and
Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow, bench `flow`), and the
SKY130 kit under `$PDK_ROOT`.  Python packages are pinned in `requirements.txt` and installed
by both commands.  On a fresh machine:

    make loop     # the main job: the whole loop at the typical corner (signoff sim ... loop --corner tt)
    make test     # the tests, the pending list, and signoff run on each configuration (what CI runs)

`make loop` prints the loop bench's figures, then one line for each row that the bench feeds
at tt (`row NAME, met ...` or missed), and `Not a sign-off.`: it exits 0 when each of those rows
is met and 1 (make: `[loop] Error 1`) when one is missed, after every figure is printed; a row
listed in `signoff/pending` still counts there, since `signoff sim` judges rows, not the list.
On a fresh clone of commit 1c8770f with an empty HOME (2026-12-23) `make loop` took 7.3
minutes of wall and 693 s of CPU (set-up included), met its four rows at tt and exited 0.
`.ci/run` installs what it uses and runs
`make test`.  One bench at one corner while working:
`signoff sim signoff/dunestrobe.toml blocks --corner tt` (or `loop`, `buffer`), or one deck by
hand: `python3 -m dunestrobe.spice benches/dco_tune.sp --corner tt -p band=27`.

## Where things are

- `docs/datasheet.md`: what an integrator needs (pins, registers, operating conditions, every
  row at every corner with its run and kind, the cold-start sequence, integration notes, what
  was not simulated); `docs/jitter_budget.md`: random and deterministic jitter by source.  Their
  tables are generated from a signoff run's folder by `tools/datasheet.py` and
  `tools/jitter_budget.py` (both read the benches' printed figures through
  `tools/run_figures.py`).
- `flow/`: the logic through the kit's stock OpenROAD flow (ORFS on sky130hd): `config.mk`,
  `constraint.sdc`, `run.py` (runs the flow in `build/flow/`, then `sta.tcl`: setup and hold
  at the slow and fast Liberty, each loaded alone, with a 5% derate on the routed database and
  its extracted parasitics; power at the typical Liberty at a stated activity; the route's DRC
  markers, antenna violations and unrouted nets); `make flow`, signoff's bench `flow`.  The
  flow's own `make lvs` fails on sky130hd as installed (its deck can't read a resistor of the
  cells' CDL), so it is not run.
- `signoff/dunestrobe.toml`: the configuration (kind models, the nine leaves, the coarse bank's
  layout and the project's netlist of its extraction, benches blocks, loop, buffer, logic, flow,
  and three faults: logic_no_trim_blanking, bbpd_outputs_swapped, div32_one_driver; and the
  project's own row duty_ss_cold, the buffer's duty at the ss corner at -40 C, a crossing that
  needed a mend);
  `signoff/coarse_bank.toml`: the drawn coarse bank alone (kind analog: DRC, LVS, Magic's
  extraction, its row on_off_ratio, the layout fault coarse_bank_feeds_to_vss);
  `signoff/*.limits.toml` are the locked specification's limits (`dunestrobe.limits.toml` and
  `quadrature.limits.toml`, the quadrature output's rows, both included; the quadrature rows
  stand in `signoff/pending` as not built);
  `signoff/pending`: every row not met yet and every part not built, with its reason.
- `layout/coarse_bank.py`: the coarse bank drawn with gdstk (`make layout` writes the GDS under
  `build/layout/`, runs `signoff extract` for Magic's netlist and writes from it the project's
  netlist `build/pex/coarse_bank.spice`, each transistor's fingers as one device, by
  `dunestrobe/extraction.py`); `make layout-png` draws `docs/img/coarse_bank_layout.png`.
- Make targets besides the two above: `make rtl` (the d_cosim library), `make test-rtl` (the
  Icarus benches), `make logic-bench` (the cocotb cases and the reset test), `make pstep-mm`
  (design review R18's 30 mismatch samples, out of CI), `make isf-linearity` (the ISF at two
  kick sizes, out of CI), `make crossings` (each block's shortest bench at four crossings of
  the corners, out of CI: dunestrobe/crossings.py, build/crossings/crossings.txt); own checks
  `python3 -m dunestrobe.bench pbank` (R1: the P bank's delay) and `python3 -m dunestrobe.bench
  detector` (R22: div's slope at the detector's pin), each aimed at by a circuit fault.
- Plots (small PNGs, each made by a committed tool that is its generator):
  `docs/img/tuning.png` (tuning of every band, small-signal, and the transient bands run;
  tools/plot_tuning.py), `docs/img/lock_settle.png` (the settling run's lock transient and the
  transistor run's step, CI-6 tt; tools/plot_lock.py), `docs/img/model_lock.png` (the model's
  cold start; tools/plot_model.py), `docs/img/phase_noise.png` (phase noise by source at tt,
  estimate; tools/plot_noise.py), `docs/img/gmid.png` (gm/ID tables; tools/gmid_tables.py),
  `docs/img/fine_unit_cv.png` (the fine units' C-V; tools/plot_fine_cv.py),
  `docs/img/coarse_bank_layout.png` (the drawn coarse bank; `make layout-png`).
- `docs/design_review.rst`: the review table, the design review's findings R1 to R34 and the
  second review's four cases, the test or run that shows each, and its status;
  `docs/logic.md`: the logic's contract, which the RTL and the
  model's mirror follow; `docs/wire_loads.md`: the one wire-load rule (R15);
  `docs/failures.md`: each design failure met, with its cause and fix; `docs/gmid_tables.md`:
  the gm/ID and delay tables the sizes come from.
