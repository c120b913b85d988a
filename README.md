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

## The two commands

On a fresh machine with the tools below on PATH, from the project's root:

    make loop     # the main job: the whole loop at the typical corner (signoff sim ... loop --corner tt)
    make test     # the tests, the pending list, and signoff run on each configuration (what CI runs)

`make loop` prints the loop bench's figures, a plain account of what it ran (the settling run's
behavioural DCO and divider fitted at tt, the transistor run's cycles and its correction of the
20 ps step, which blocks are extracted), then a line for each row it feeds (`row NAME, met ...`
or missed) and `Not a sign-off.`; it exits 1 when one of those rows is missed, whether or not the
row stands in `signoff/pending`.  `.ci/run` installs what it uses and runs `make test`.  The
project's sign-off is the machine's `signoff` command: its last line is its verdict, and only
SIGNOFF PASS is signed off (SIGNOFF OPEN: every failing item stands on `signoff/pending`).
The project needs, on PATH: `signoff`, ngspice 45 with d_cosim, Verilator (vlnggen), Icarus
Verilog, Magic, netgen and KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`; Python packages are pinned in
`requirements.txt`.  While working, one bench at one corner: `signoff sim
signoff/dunestrobe.toml blocks --corner tt` (or `loop`, `buffer`), or one deck:
`python3 -m dunestrobe.spice benches/dco_tune.sp --corner tt -p band=27`.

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
(`layout/coarse_bank.py`) and simulated from its extraction in every bench that holds it,
with its tank metal as a lumped estimate a side.  The kinds: "transistors" (a bench at
transistor level), "settling run" (the behavioural DCO and divider fitted at the corner, the
transistor detector, the logic in d_cosim), "model" (the phase-domain model on the parameters
that the same run measured at that corner), "the flow" (OpenROAD).  The table is generated from
one CI run by `tools/datasheet.py RUN_FOLDER RUN_NAME --doc README.md`; the datasheet
(`docs/datasheet.md`) has the same table and the rest: pins, registers, operating conditions,
plots, the cold-start sequence, integration notes, the drawn bank, the crossings of the corners
and what was not simulated.  `docs/jitter_budget.md` gives the jitter by source.

<!-- generated by tools/datasheet.py: begin -->
Results of CI-32 (signoff run folder dunestrobe, signoff 1.6c): verdict SIGNOFF OPEN.

| row | limit | tt | ss | ff | status | kind |
|---|---|---|---|---|---|---|
| range_low | <= 3.12 GHz | 2.867 | 2.785 | 2.962 | met | transistors, DCO bench (extracted coarse bank, schematic others) |
| range_high | >= 3.28 GHz | 3.527 | 3.518 | 3.547 | met | transistors, DCO bench (extracted coarse bank, schematic others) |
| band_overlap | >= 20 % | 79.36 | 74.31 | 84.02 | met | transistors, DCO bench (extracted coarse bank, schematic others) |
| pstep | 120 .. 180 kHz | 147.1 | 149.3 | 146.2 | met | transistors, DCO bench (extracted coarse bank, schematic others), at the model's trim code |
| dj | <= 4 ps | 0.4629 | 0.4569 | 0.4585 | met | model |
| dj_stretch | <= 2 ps (stretch) | 0.4629 | 0.4569 | 0.4585 | met on the schematic (stretch) | model |
| jtf_bandwidth | 2 .. 8 MHz | 6.668 | 6.889 | 6.693 | met | model |
| jtf_peaking | <= 2 dB | 0.4831 | 0.4644 | 0.4887 | met | model |
| rj | <= 1.5 ps | 0.319 | n/a | n/a | met | model estimate (ISF and .noise) |
| rj_stretch | <= 1.2 ps (stretch) | 0.319 | n/a | n/a | met on the schematic (stretch) | model estimate (ISF and .noise) |
| lock_time | <= 150 us | 113.4 | 115.2 | 108.4 | met | model |
| duty | 47 .. 53 % | 50.56 (49.72 .. 50.56, 30 values) | 51.81 (50.73 .. 51.81, 30 values) | 48.99 (48.99 .. 49.63, 30 values) | met | transistors, buffer bench, schematic, worst of 30 mismatch samples |
| analog_power | <= 36 mW | 15.3 | (14.92, not judged) | (16.43, not judged) | met | transistors, loop bench (transistor run, extracted coarse bank) |
| logic_power | <= 36 mW | 5.499 | n/a | n/a | met | the flow (OpenROAD, sky130hd) |
| lock_typical | >= 1 | 1 | (1, not judged) | (1, not judged) | met | settling run + transistor run |
| lock | >= 1 | 1 | 1 | 1 | met | settling run + transistor run |
| model_match | <= 20 % | 35.68 | 12.12 | 10.2 | open: open: the seventh attempt's measure (design review R35: the transistor run's own decisions replayed through the model's plant, the model's P unit, P bank delay and I gain against what the run's course shows, its detector's decisions against the run's) reads 35.7 / 12.1 / 10.2% at tt / ss / ff (max 20), set at each corner by the I gain's part (+35.7 +- 32.9%, -12.1 +- 14.8%, +10.2 +- 30.6%: the run's 25 cycles cannot verify the I gain to 20% | model against transistor run |
| logic_bench | <= 0 | 0 | n/a | n/a | met | RTL in Icarus/cocotb, around the model |
| calibration_fails | >= 1 | 1 | n/a | n/a | met | RTL in Icarus/cocotb, around the model |
| reset_known | <= 0 | 0 | n/a | n/a | met | RTL in Icarus |
| setup_slack | >= 0 ns | 0.194 | n/a | n/a | met | the flow (OpenROAD, sky130hd) |
| hold_slack | >= 0 ns | 0.1 | n/a | n/a | met | the flow (OpenROAD, sky130hd) |
| route_violations | <= 0 | 0 | n/a | n/a | met | the flow (OpenROAD, sky130hd) |
| quad_error | <= 3 ps | pending: not built | pending: not built | pending: not built | open: not built: the quadrature output (clk_q, the DQS clock) and its bench quad | transistors, delay-cell, detector and duty benches, mismatch |
| quad_error_stretch | <= 1.5 ps (stretch) | pending: not built | pending: not built | pending: not built | not measured (stretch): not built: the quadrature output (clk_q, the DQS clock) and its bench quad | transistors, delay-cell, detector and duty benches, mismatch |
| quad_duty | 47 .. 53 % | pending: not built | pending: not built | pending: not built | open: not built: the quadrature output (clk_q, the DQS clock) and its bench quad | transistors, delay-cell, detector and duty benches, mismatch |
| quad_code_margin | >= 15 % | pending: not built | pending: not built | pending: not built | open: not built: the quadrature output (clk_q, the DQS clock) and its bench quad | transistors, delay-cell, detector and duty benches, mismatch |
| quad_lock | >= 1 | pending: not built | pending: not built | pending: not built | open: not built: the quadrature output (clk_q, the DQS clock) and its bench quad | transistors, logic in d_cosim |
| quad_lock_time | <= 10 us | pending: not built | pending: not built | pending: not built | open: not built: the quadrature output (clk_q, the DQS clock) and its bench quad | model |
| quad_power | <= 10 mW | pending: not built | n/a | n/a | open: not built: the quadrature output (clk_q, the DQS clock) and its bench quad | transistors |
| temp_reach | >= 0 MHz | 18.1 | 6.15 | 20.55 | met | transistors, DCO bench (extracted coarse bank, schematic others) |
| temp_hold | >= 0 MHz | 12.38 | 3.4 | 9.479 | met | transistors, DCO bench (extracted coarse bank, schematic others) |
| duty_ss_cold | 47 .. 53 % at temp = -40, amp = 0.78 | n/a | 48.11 (48.11 .. 50.52, 30 values) | n/a | met | transistors, buffer bench, schematic, worst of 30 mismatch samples |

A figure is the row's worst value at that corner in the run (the one nearest its limit, as signoff judges it). The buffer's rows (duty, duty_ss_cold) run 30 fixed-seed mismatch samples a corner: the figure is the worst sample, with the range of all of them. A figure in parentheses is one that the bench printed at a corner where the row is not judged. "pending" and "open" quote the row's reason in the project's list of open items; "n/a" marks a corner where the row does not apply. temp_reach and temp_hold are the DCO bench's readings, whose start leaves the core's tail gate unsettled: temp_hold does not hold for a calibration anywhere in RECENTRE's window at ss (the datasheet's "Loss of lock").
<!-- generated by tools/datasheet.py: end -->

### CPU a bench and corner

Each ngspice run writes its own CPU (user + sys) to its folder's cpu.txt and to the bench's log
("# cpu NAME = S s"), and holds one of as many slots as the machine has cores while it runs.
The sums in **CI-32** (seconds):

| bench | tt | ss | ff | its largest decks |
|---|---|---|---|---|
| blocks | 999 | 720 | 726 | DCO bench 171 / 175 / 178, detector 151 / 151 / 152, three check bands 104 .. 111, the centre band at the range's two other temperatures 70 / 80 / 72, the three dividers 89 .. 100, AC table 38 .. 40, start-up gains and amplitudes at three bands 40 .. 61, P bank delay 10; at tt the noise decks 288 (ISF 209) |
| loop | 855 | 817 | 911 | transistor run 460 / 430 / 461, settling run 247 / 240 / 288, loop fit 47 / 47 / 55, AC table 38 .. 40, divider 27 .. 33, the detector's threshold run 21 .. 24, P bank delay 10 .. 11 |

The flow 789 s (two cores), the logic bench 359 s, the buffer deck ~2.2 s a sample (30 a
corner, and 30 for duty_ss_cold; CI-30's figure, since signoff runs that deck itself).  The
whole of CI-32: 17.6 minutes of wall and 6700 s of CPU against the budget of 25 minutes on 8
cores and 2 hours of CPU; earlier runs and what each cut saved are in `docs/failures.md` ("CI's
CPU with the flow in").  Out of CI: `make crossings` (2007 s, on the DCO core before its
temperature compensation), `make pstep-mm` (117 s), `make isf-linearity` (198 s).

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
  transistor run's step; tools/plot_lock.py), `docs/img/model_lock.png` (the model's
  cold start; tools/plot_model.py), `docs/img/phase_noise.png` (phase noise by source at tt,
  estimate; tools/plot_noise.py), `docs/img/gmid.png` (gm/ID tables; tools/gmid_tables.py),
  `docs/img/fine_unit_cv.png` (the fine units' C-V; tools/plot_fine_cv.py),
  `docs/img/coarse_bank_layout.png` (the drawn coarse bank; `make layout-png`).
- `docs/design_review.rst`: the review table, the design review's findings R1 to R46 and the
  second review's four cases, the test or run that shows each, and its status;
  `docs/logic.md`: the logic's contract, which the RTL and the
  model's mirror follow; `docs/wire_loads.md`: the one wire-load rule (R15);
  `docs/failures.md`: each design failure met, with its cause and fix; `docs/gmid_tables.md`:
  the gm/ID and delay tables the sizes come from.
