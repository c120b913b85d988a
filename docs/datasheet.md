# dunestrobe datasheet

## The IP

dunestrobe is a 3.2 GHz integer-N bang-bang digital PLL on SKY130 at 1.8 V. It is the clock
and strobe source for the DQ/DQS transmit path of a 6.4 Gb/s DRAM interface PHY. It multiplies
a 100 MHz reference by a fixed 32. The oscillator is an LC DCO. Its coarse bands use improved
differential switched-tuning units ("Realization of a voltage controlled oscillator using
0.35 um SiGe-BiCMOS technology for multi-band applications", MS thesis, Sabanci University,
section 3.2.3 "Switch Method", Figure 24): in each unit one NMOS spans a differential pair of
MIM capacitors, and its gate, drain and source are fed through large res_high_po resistors, so
an off unit holds drain and source at VDD. Fine integral (I) and proportional (P) banks of
switched MOS-capacitor difference cells, a CML divide-by-2 with four TSPC stages, a
sense-amplifier flip-flop detector, a beta-multiplier bias and a CML-to-CMOS output buffer
complete the analog part. A pair of accumulation-mode MOS capacitors in the DCO's core, their
wells held one PMOS Vsg below vdd, keeps the DCO within ~7 to 16 MHz at fixed codes over -40
to 125 C as the DCO bench reads it, so the integral path alone holds lock through the
temperature range after the calibration that the loop makes (see "Loss of lock"). The detector's latch picks the P code at the bank within the same
reference cycle. The SystemVerilog logic runs at the reference rate. It holds the loop filter,
the band search, the trim of the P step, lock detection, a reference watchdog, the start-up
sequencer and an APB-style register block. The analog blocks are hand-written SPICE. The coarse
bank is the only drawn block. The coil is a pi model that the integrator draws.

```
ref_clk 100M --[kit clkbuf_4]--+--> bbpd: SAFF samples div32 at ref rise --early_raw--+
                               |        retime flop on ref fall --> early --+         |
                               +--> logic clock                             |         |
            +-------------------------- logic (ref rate) -------------------v-----+  |
            | loop_filter, band_search, ptrim, lock_detect, ref_watchdog,          |  |
            | sequencer, regs (APB)          lock, cal_done, cal_fail, prdata      |  |
            +--- band[5:0]  it[62:0] ib[5:0]  phi[6:0] plo[6:0] -------------------+  |
                     |          |               |                                     |
                     v          v               v                                     v
  [coil pi, Q 10] [dco_core] [coarse_bank] [ibank] [pbank: 7 kit mux2, select = early_raw]
         \______________________ tank outp/outn 3.2 GHz ______________________/
                  |                                       |
                  v                                       v
   [div2_cml] -> [cml2cmos #div] -> [tspc_div2] x4 -> div32 (to bbpd), div32_lg (to logic)
                                          [cml2cmos #out] -> clk_out (to the TX clock tree)
  [bias: beta multiplier + start-up] -> dco_core tail, div2_cml tail
```

## Pins

The IP has two tops. The analog top is the subcircuit `dunestrobe` (spice/dunestrobe.sp). The
logic top is the module `dunestrobe_logic` (rtl/dunestrobe_logic.sv). The integrator connects
the logic's bank-code outputs to the analog top's bank lines through line drivers. In our
transistor run these are kit buf_2 cells for lines that move and conb_1 ties for lines that
stay fixed. The analog top's `early` and `div32_lg` go to the logic's `early` and `div32`.

Analog top (every port, in the order of the subcircuit line):

| port | direction | domain | description |
|---|---|---|---|
| ref_clk | in | reference, 100 MHz | The reference, CMOS 0 to vdd. It enters one kit clkbuf_4. The buffered net (internal `ref`, not a port) clocks the detector, and in our benches it also clocks the logic. |
| clk_out | out | 3.2 GHz | CMOS output of cml2cmos #out to the TX clock tree. |
| div32 | out | div32, 100 MHz | The divider's detector branch (kit clkbuf_8 into the detector's div input). It is a port for observation only. Inside the IP it carries the detector's input and a ~40 um route estimate, and no bench loads it from outside. |
| div32_lg | out | div32, 100 MHz | The divider's logic branch (kit clkbuf_4), which goes to the logic's `div32`. The benches load it with a ~200 um route and the 37 flop clock pins of the logic's div32 domain (66.2 fF). |
| early_raw | out | reference, within the cycle | The detector's latch (1 = divided clock early, DCO fast). Inside the IP it drives the P bank's mux2 selects. It is a port for observation only. |
| early | out | reference, retimed on the falling edge | `early_raw` through a kit flop on the falling reference edge, to the logic's `early`. |
| b0 .. b5 | in | reference (the logic's registers) | Coarse band code. 1 adds capacitance (lower frequency). |
| t0 .. t62 | in | reference | I bank thermometer lines, 64 I LSB each: t[j] = 1 for j < icode[11:6]. |
| ib0 .. ib5 | in | reference | I bank binary lines, 1 to 32 I LSB: icode[5:0]. |
| phi0 .. phi6 | in | reference | P code that the bank takes when early_raw = 1. |
| plo0 .. plo6 | in | reference | P code that the bank takes when early_raw = 0. |
| vdd | supply | | 1.8 V +-5%, the one supply of every analog block. |
| vss | supply | | Ground, the one return of every analog block. |

Logic top (`dunestrobe_logic`, parameters SETTLE 1500, WIDE_TO 4096, TRIM_TO 8191, T_BS 16,
BLANK 64):

| port | direction | domain | description |
|---|---|---|---|
| ref_clk | in | clock | Reference clock, 100 MHz. Every register runs on its rising edge, except those of the div32 domain. |
| rst_n | in | asynchronous | Active-low reset. It asserts asynchronously and is released through two-flop synchronisers (one for the register block, one in the core). The div32 domain is reset by rst_n itself. |
| early | in | reference | Detector decision, sampled at the rising edge without a synchroniser (it is stable from the falling edge). |
| div32 | in | clock of the div32 domain | Divided clock. It clocks the 13-bit count of the band search and the lock detector, and the watchdog's div32 side. It must be driven. |
| psel, penable, pwrite | in | reference | APB-style access controls. |
| paddr[3:0] | in | reference | Register address. |
| pwdata[15:0] | in | reference | Write data. |
| prdata[15:0] | out | reference | Read data, valid during the access phase. 0 for an unknown address. |
| pslverr | out | reference | 1 in the access phase for an unknown address, or for a write to a read-only register or of a value out of range. |
| band[5:0] | out | reference, registered | Coarse band code, to b0..b5. |
| it[62:0] | out | reference, registered | I thermometer lines, to t0..t62. |
| ib[5:0] | out | reference, registered | I binary lines, to ib0..ib5. |
| phi[6:0], plo[6:0] | out | reference, registered | The two P codes, to phi0..6 and plo0..6. |
| lock | out | reference, and falls at a div32 edge | (state = NARROW) and the lock detector's `locked` and not the watchdog's `wd`. It is the AND of a reference-domain and a div32-domain register, so the consumer should synchronise it. |
| cal_done | out | reference, registered | Set on entry to NARROW. Cleared at SETTLE, SEARCH and FAIL. |
| cal_fail | out | reference, decoded from the state register | 1 in FAIL. |
| gear | out | reference | Observation: 1 = wide gear. |
| at_low, at_high | out | reference | Observation: the integral accumulator sits at 0 or at its top (icode 4095). |
| icode[11:0] | out | reference | Observation: the integral code. |
| ld_locked | out | reference | Observation: the lock detector's state in either gear. |
| state[3:0] | out | reference | Observation: the sequencer's state (codes below). |
| k[4:0] | out | reference | Observation: the narrow P step in P units (the trim's or K_OVR). |

The register port is APB-style and clocked by `ref_clk`. It has no wait states and no pready.
A write takes effect at the edge that ends the access phase (psel and penable high).
prdata and pslverr are valid during the access phase.

## Registers

This is the map in rtl/regs.sv, which "The logic: what each part does, cycle by cycle",
section "Registers", also describes. Addresses 0x5 to 0x7, 0xE and 0xF are unknown: any access
answers pslverr = 1, and a read returns 0. The read data is registered: a read returns what
the address held at the clock edge that ends the setup phase, so a status is one cycle old. A write to a read-only register answers pslverr = 1
and changes nothing. A write whose value is out of range answers pslverr = 1 and is refused
whole, so the register keeps its old value. Out of range means any bit set above the field,
or a field value outside its range. The reset values below take effect through the register
block's synchronised reset.

| addr | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | [0] ovr_band, [1] ovr_icode, [2] ovr_k, [3] hold_wide, [4] restart | 0 | read/write; [4] writes only and reads 0; bits [15:5] must be 0 | [0] The band comes from BAND_OVR: no search, no re-centring, and the WIDE time-out is not armed. [1] The start code of the integral path comes from ICODE_OVR. [2] k comes from K_OVR, with no trim. [3] Hold the wide gear (in NARROW, a return to WIDE). [4] Writing 1 sends a one-cycle pulse that recalibrates from SETTLE. |
| 0x1 | BAND_OVR | [5:0] | 32 | read/write | Band used under ovr_band. |
| 0x2 | ICODE_OVR | [11:0] | 2048 | read/write | Integral start code used under ovr_icode. |
| 0x3 | K_OVR | [4:0], 1 .. 31 | 5 | read/write; 0 is refused | Narrow P step (P units) used under ovr_k. |
| 0x4 | SEARCH_LOG2M | [3:0], 6 .. 12 | 9 | read/write | The band search's count window M = 2^value reference cycles. Calibration is signed off at the reset value 9 only: at 6, 7, 11 and 12 a cold start can end in FAIL (cal_fail = 1, no lock). |
| 0x8 | STATUS | [3:0] state, [4] lock, [5] cal_done, [6] cal_fail, [7] at_low, [8] at_high, [9] gear | (follows the core) | read only | State codes: 0 SETTLE, 1 SEARCH, 2 RECOUNT, 3 WIDE, 4 RECENTRE, 5 TRIM_MEAN, 6 TRIM_UP, 7 TRIM_DN, 8 NARROW, 9 FAIL. gear 1 = wide. |
| 0x9 | BAND | [5:0] | (follows the core) | read only | The band in use. |
| 0xA | K | [4:0] | (follows the core) | read only | The narrow P step in use. |
| 0xB | ICODE | [11:0] | (follows the core) | read only | The integral code. |
| 0xC | TRIM_N1 | [12:0] | (follows the core) | read only | The trim's count N1 (TRIM_UP). |
| 0xD | TRIM_N2 | [12:0] | (follows the core) | read only | The trim's count N2 (TRIM_DN). |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.8 V +-5% (1.71 to 1.89 V) |
| temperature | -40 to 125 C |
| temperature after calibration | Lock holds through any temperature move within -40 to 125 C after the calibration that the band search and RECENTRE make at the corner, at every corner (see "Loss of lock"). It does not hold after a calibration anywhere in RECENTRE's window: at ss, a calibration at -40 C near the top of the window can need an integral code above 4095 after a move to 125 C, and then loses lock. temp_hold and temp_reach, and the drift at fixed codes, are the DCO bench's readings, whose start leaves the core's tail gate unsettled; temp_hold's 3.4 MHz at ss (CI-32) is that bench's reading, not a margin that the settled core has. The coil's loss is constant in the model (see Integration notes). |
| reference | 100 MHz CMOS into ref_clk. The loop benches drive it from 50 ohm with 40 ps edges. |
| reference phase noise | White, -150 dBc/Hz at 100 MHz, which is 0.5 ps rms over 10 kHz to 50 MHz. This is an input condition and an assumption of the model, not a simulated figure (see below). |
| multiplication | 32: clk_out at 3.2 GHz |
| clk_out load | As the buffer bench loads it: one kit sky130_fd_sc_hd__clkbuf_8 input (the first cell of the TX clock tree), ~20 fF of wire to it, and ~50 fF behind the clkbuf_8 (an estimate of the tree). The loop's transistor run loads clk_out with the same clkbuf_8 and 20 fF. |

We judge every row at these corners of process, supply and temperature:

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | typical |
| ss | ss | 1.71 V | 125 C | high |
| ff | ff | 1.89 V | -40 C | low |

The project adds one row at a crossing of these corners, duty_ss_cold. It is the buffer's duty
at ss devices and passives, 1.71 V and -40 C, driven at 0.78 V, the amplitude that the DCO
gives there.

The reference's phase noise enters the model at every corner. The per-cycle model adds
independent normal edge offsets of 0.5 ps rms wherever it takes a figure in lock with noise
(the detector's rms error that sets the linearised jitter transfer, and the cold starts). The
noise estimate takes the -150 dBc/Hz floor itself. No transistor or settling run has a noisy
reference: their reference is a clean pulse source.

## Performance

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

CI-32 (`.ci/run` in a fresh clone of commit 5526fd6, empty HOME, 2026-12-25) ended in SIGNOFF OPEN: every failing item is on the project's list of open items (model_match and the quadrature rows); the lock files compared equal, the three faults were caught, the power goal read 20.8 mW (the loop bench's analog power at tt plus the flow's logic power), exit 0, in 17.6 minutes of wall and 6700 s of CPU (the budget: 25 minutes on 8 cores, 2 hours of CPU).  Every figure in the table is CI-32's; CI-31 (commit ef2f307) read the same figures.  The DCO's core has its temperature compensation since CI-30, so the DCO's rows and everything that the model takes from them moved (docs/failures.md, "Lock lost when the temperature moves after calibration").  The one release run (`signoff run --release` on commit b8f6036, before the compensation) refused the six quadrature rows and nothing else; it was not run again.


The table holds every row of the specification, the quadrature rows beside them and the
project's own rows (duty_ss_cold, temp_reach, temp_hold). It is written by `python3 tools/datasheet.py RUN_FOLDER
RUN_NAME` from one signoff run, and its caption names that run and its verdict. Each figure's
kind is in its last column.

These rows stand open:
- The quadrature rows (quad_error, quad_error_stretch, quad_duty, quad_code_margin, quad_lock,
  quad_lock_time, quad_power) are locked and not built. The quadrature output (clk_q, the DQS
  clock), its delay cells, detectors and duty corrector do not exist yet. The architecture
  ("dunestrobe architecture", section "Quadrature output") plans them. The delay cells'
  supply sensitivity, which the architecture states as a hand estimate of ~0.06 ps/mV, will
  be given here once the cells exist. It is not a result today.
- model_match is open: the measure that sees the loop's delays (design review R35) reads 35.7
  / 12.1 / 10.2% at tt / ss / ff in CI-32 against the limit of 20%, set at each corner by the
  I gain's part (+35.7 +- 32.9% at tt: the transistor run's 25 cycles cannot read the I gain
  to 20%). The model's rows (dj, jitter transfer, lock time) lean on a model that this check
  has not confirmed within the specification's 20%.
- The logic's flow rows (logic_power, setup_slack, hold_slack, route_violations) and the
  power goal (analog_power plus logic_power under 36 mW at tt) are met in the run of the
  table. setup_slack's margin at the slow corner is thin (+0.194 ns in CI-32; docs/failures.md,
  "The logic through the stock OpenROAD flow" and "Lock lost when the temperature moves after
  calibration"), so a change of the RTL must run the flow again.

The project's own open design targets, from its list of open items, are targets of the
design, not rows of the specification. Each figure below names its run and kind:
- Coarse bank Q (`coarse_q_ss`): the plan asks for an all-on Q of 40 at 3.2 GHz. The
  extracted bank gives 26.4 / 13.9 / 47.1 at tt / ss / ff (the coarse bank's configuration
  in CI-11, CI-15 and CI-19, extracted, capacitance only). With its tank metal it gives 14.3 /
  7.7 / 25.7 (the bank bench with the metal's lumped estimate; "The drawn coarse
  bank"). The worst case is ss.
- DCO start-up margin (`dco_startup_margin`): the plan asks for a start-up loop gain of 2 at
  ss. The blocks bench reads 1.19 at band 63 (I max) and 1.78 in band 22, the band that holds
  3.2 GHz at ss (CI-32, extracted bank with its metal, small signal). The DCO starts, since
  the gain is above 1, and the divider divides at band 63's amplitude.
- Bias spread (`bias_spread`): the plan asks for +-20% of 50 uA. The locked corners give 49.7
  to 53.7 uA (CI-23, schematic). The crossings give 34.1 to 77.6 uA (`make crossings` on
  commit 361d9a1's circuits, out of CI; "Crossings of the corners" below). The list of open
  items quotes 34.1 to 79.0 uA from another run of `make crossings`.
- Detector at the crossing ss_cold (`crossing_bbpd_ss_cold`): the detector decides one point
  of its sweep wrong, at -0.01 ps (`make crossings`, schematic). The sweep is clean at tt, ss
  and ff.

## Plots

**Tuning curves** (docs/img/tuning.png, by tools/plot_tuning.py). The plot shows the frequency
of every coarse band at tt, at I min (solid) and I max (dashed). These come from the
small-signal band table corrected by transients at three check bands (markers), drawn beside
the uncorrected small-signal resonance (dotted), with the range row's 3.12 to 3.28 GHz shaded.
It draws tt, ss and ff. Kind: transistors, DCO benches of the blocks bench, with the
extracted coarse bank. Run: CI-32 (`.ci/run` on commit 5526fd6, 2026-12-25), the blocks
bench at each corner (check bands 17, 26, 36 at tt, 14, 22, 30 at ss and 22, 33, 46 at ff):
spans 2.87 to 3.53 GHz at tt, 2.79 to 3.52 GHz at ss and 2.96 to 3.55 GHz at ff, the least
overlap of adjacent bands 74.3% at ss.

**Lock transient, loop bench** (docs/img/lock_settle.png, by tools/plot_lock.py).
- The top panel shows the settling run's phase error from its start, with the lock and
  wide-gear flags.
- The middle panel shows the last 200 reference cycles about their median against the lock
  row's +-4 ps.
- The bottom panel shows the transistor run's phase error over 26 reference edges, with the
  20 ps reference step after edge 11.

Kinds: the settling run (behavioural DCO and divider fitted at the corner, transistor
detector, logic in d_cosim) and the transistor run (every analog block, logic in d_cosim),
both schematic with the extracted coarse bank. Run: CI-32, the loop bench at tt, as its
title says: wide gear until 10.3 us, the lock flag at 20.58 us, the last 200 cycles within
0.42 ps peak to peak, and the transistor run's 20 ps step corrected back into its limit cycle.

**Cold start in the model** (docs/img/model_lock.png, by tools/plot_model.py). The plot shows
one cold start from reset at tt, with the divided clock half a cycle late: the DCO's frequency
error and the divided edge's lateness per reference cycle, the sequencer's states marked, and
the lock flag (red). Kind: model, on the parameters that CI-32's blocks bench measured at tt
(its model_params.json). This one start locks at 95.1 us; the lock_time row is the worst of
the model's cold starts over its cases (113.4 us at tt in the table).

**Phase noise by source** (docs/img/phase_noise.png, by tools/plot_noise.py). The plot shows
L(f) at the output from 10 kHz to 50 MHz at tt. It draws the free-running DCO, the DCO's noise
groups inside the loop (bias, the temperature compensation's well bias tcomp, tail, tail
filter), the reference's assumed floor, the detector, the divider and the closed-loop total
(0.319 ps rms in its legend, the rj row's figure at tt). Kind: estimate.
It takes the DCO's impulse sensitivity from charge kicks and the device noise from .noise at
bias points of the cycle, through the model's linearised loop. The reference floor is an
assumption. The bias group and tcomp reach the tank through the tail current and through the
compensation's well bias vtc (0.35 GHz/V), their two paths combined with their measured
correlation (dunestrobe/noise.py). Run: CI-32, the blocks bench's noise decks at tt with the
extracted coarse bank (its noise_sources.json and model_params.json), as the title says.

**The drawn coarse bank** (docs/img/coarse_bank_layout.png, by `make layout-png` from
layout/coarse_bank.py). The plot shows the bank's geometry: 63 improved units in eight rows
of eight slots, each row's drivers at its left end, 216 x 298 um. Kind: layout, not a
simulation. The present layout script draws the same picture pixel for pixel. The bank is DRC
clean (Magic and the kit's KLayout deck) and LVS matched (netgen), and its layout fault is
caught (the coarse bank's configuration, SIGNOFF PASS in CI-11, CI-15 and CI-19; "The
drawn coarse bank").

## Cold-start sequence and timing

The sequencer (rtl/sequencer.sv) is a Moore machine on its state register. "The logic: what
each part does, cycle by cycle", sections "The sequencer", "Band search and recount" and "The
trim", is its contract. Lengths are in reference cycles of 10 ns. The fixed ones follow from
the RTL's constants, and the others are bounds or estimates as marked.

| phase | state | length (cycles) | length (us) | ends when |
|---|---|---|---|---|
| reset | (rst_n released) | 2 | 0.02 | The two-flop synchroniser releases the core. The bank lines show the settle codes from reset on. |
| settle | SETTLE | 1500 | 15.0 | The count ends. Band 32, icode 2048, wide P codes of k = 5, I path off. The DCO's tail current settles to 1% in this time: 11.7 / 13.7 / 8.1 us after a supply ramp at tt / ss / ff. Its temperature compensation's well bias vtc is within 2 mV at 13.7 / 17.7 / 10.1 us; at ss it is 9.4 mV (~3 MHz of the DCO) off when the search starts, under a count of 6.25 MHz (benches/dco_startup.sp by hand, schematic with the extracted coarse bank). |
| band search | SEARCH | 6 x (16 + 512) = 3168 | 31.68 | There is one binary trial per band bit, MSB first. Each trial counts div32 edges over M = 512 cycles after 16 cycles of band settling, and keeps the bit when the count is at least M. |
| recount | RECOUNT | 16 + 512 = 528 | 5.28 | The chosen band is counted again. If the count is within 4 of M, the sequence goes on to WIDE; otherwise it goes to FAIL. M follows SEARCH_LOG2M: search and recount take 7 x (16 + M) cycles. |
| wide lock | WIDE | at least 3 x 256 = 768 | at least 7.68 | The lock detector reports lock: a masked window after entry, then two good windows of 256 cycles (count within +-2 of 256, no run of equal decisions over 32). The wide loop's pull-in adds windows. After 4096 cycles without lock (40.96 us) the sequence runs SEARCH again, once. |
| re-centre | RECENTRE | 1 | 0.01 | If icode lies outside 1536 .. 2559 (more than 512 from mid-scale), the band steps one code toward mid-scale and WIDE runs again, at most three times. A calibration so keeps at least 1536 integral codes each way for the DCO's drift with temperature. Otherwise the sequence goes on. |
| trim: mean | TRIM_MEAN | 256 | 2.56 | The sum of icode over 256 cycles gives the mean. That mean is loaded and P is frozen. |
| trim: up | TRIM_UP | N1, ~1100 | ~11 | phi = plo = B + G (G = 48), I path off. The state ends at the first reversal of `early` after 64 blanked cycles. N1 ~ 16 / (G u Tref), which is about 1100 for a P unit u near 30 kHz (DCO bench, CI-19, README results: 31.18 kHz at tt, extracted). |
| trim: down | TRIM_DN | N2, ~1100 | ~11 | phi = plo = B - G. The state ends at the next reversal. k = round(150 kHz / u) comes from N1 and N2, with the frozen offset cancelling (clamped to 1 .. 31), and the mean is reloaded. |
| narrow lock | NARROW | at least 4 x 256 = 1024 | at least 10.24 | `cal_done` is set on entry. The first two windows are masked, and `lock` rises at the end of the second good window after them. |

The soonest cold start is therefore 7247 cycles plus N1 and N2, about 94 us. The lock_time
row in the performance table gives the model's worst of 34 cold starts at each corner, with
two start phases and reference offsets of -0.4% to +0.4%, fixed seeds, the trim, both gears
and the reference noise included. The row's limit is 150 us.

**cal_fail.** The sequencer enters FAIL, with `cal_fail` = 1, `lock` = 0, the I path off and
the codes held, when:
- the recount is more than 4 counts off M (a reference outside the DCO's reach);
- WIDE times out a second time in one calibration;
- a re-centring step would pass band 0 or band 63;
- TRIM_UP or TRIM_DN sees no reversal in 8192 cycles (81.92 us).

Only a reset or a restart (CTRL[4]) leaves FAIL.

**Loss of lock** ("The logic", section "Lock and loss of lock"). In NARROW, lock is lost on
either of these:
- A run of equal decisions longer than 32. This catches every slip below 50 MHz, and the
  contract's latency for it is 35 cycles.
- A window whose div32 count lies more than 2 off 256. This catches every error over 37.5 MHz,
  within 2 x 256 + 4 = 516 cycles.

`lock` falls at that edge and the sequencer returns to WIDE with band and k kept. The next
wide lock goes from RECENTRE straight back to NARROW, unless a search or band step has
happened since the trim. The flag then rises again after NARROW's two masked windows and two
good ones. A WIDE time-out after a loss runs the search again. A drift of the DCO past its
band's integral reach ends this way: in the cocotb bench around the model a drift of 35 MHz
after lock relocks in another band (case `drift_band_change`, RTL and model).

The DCO's own drift with temperature does not reach that far after the loop's own
calibration. At fixed codes, in the band that holds 3.2 GHz at the corner's own temperature,
the DCO bench reads +7.4 / +6.3 MHz at -40 / 125 C at tt, -16.0 / -13.7 MHz at -40 / 25 C at ss
and -10.5 / -7.6 MHz at 25 / 125 C at ff (CI-32, the blocks bench's temperature runs,
transistors with the extracted coarse bank). That bench reads the tank within ~22 ns of a
current-kick start, before the core's tail gate has settled, and at ss, -40 C reads the band
~2.2 MHz fast. On the whole analog top on transistors at ss (1.71 V, band 22, the tail gate
at its settled voltage) the band moves +20.5 MHz from -40 to 125 C at fixed codes, 1600 to
1650 integral codes, against the 1536 that RECENTRE keeps each way (by-hand runs, outside CI;
docs/failures.md, "Lock through temperature read on an unsettled core").

- **What holds.** Lock holds through any temperature move within -40 to 125 C after the
  calibration that the band search and RECENTRE make at the corner, at every corner. In by-hand
  runs of the whole analog top on transistors, at tt, ss and ff and at every crossing of 1.71 /
  1.8 / 1.89 V with -40 / 25 / 60 / 125 C, the part calibrated in the band that the search and
  RECENTRE pick there kept at least 342 integral codes to the nearer end after any move (the
  least at ss, 1.71 V, calibrated at 125 C and cooled to -40 C; about 240 with the tail gate
  settled). The cases `temp_ramp_tt`, `_ss` and `_ff` ramp the whole range at 165 C per ms
  after a cold start, on the DCO bench's drift, with the lock pin held (RTL and model).
- **What does not.** A calibration anywhere in RECENTRE's window: at ss, a part that
  calibrates at -40 C in band 22 with icode in the top 70 to 110 codes of the window needs an
  integral code above 4095 after a move to 125 C and loses lock; in band 21 about nothing is
  to spare. temp_hold reads 12.4 / 3.4 / 9.5 MHz at tt / ss / ff (CI-32) for that case; these
  are the DCO bench's readings, and the 3.4 MHz at ss is not a margin that the settled core
  has.
- The DCO bench's drift rests on three temperatures, with the drift between them taken as the
  quadratic through them, and on the coil model's constant loss.

**Reference watchdog** ("The logic", section "The reference watchdog"). If the reference
stops, the reference domain stops with it. The div32 domain therefore watches a flop that
toggles at every second reference edge. When 16 div32 edges (~160 ns) pass with no toggle,
it sets `wd`, and `lock` falls within 16 + 3 div32 edges of the last toggling reference edge.
`wd` holds until the reference domain has registered the gap. At the third reference edge
after the gap, the sequencer acts:
- SETTLE and FAIL carry on.
- SEARCH and RECOUNT start the search anew.
- Every later state goes to WIDE with band and k kept.
- A gap acted on in NARROW's first two edges also discards the trim.

The watchdog is never masked. Gaps of 1 us to 1 ms are cases of the logic bench (RTL).

## Integration notes

- **Supplies.** The analog top has one vdd/vss pair for every block: bias, DCO, divider,
  detector and output buffer. We state no supply decoupling. Every bench feeds vdd from an
  ideal source (the bias bench's start-up ramp through 1 ohm and 100 pF), so the integrator
  sizes the decoupling and the supply's impedance. The only capacitors to the rails inside
  the IP serve the blocks themselves: the bias mirror's ~100 fF gate bypass, the DCO tail
  gate's ~12.4 pF filter and the detector's reference-level bypass. The logic is RTL, to be
  built of sky130_fd_sc_hd cells by the flow (not built yet). Its supply is not part of the
  analog top. Its bank-line outputs must swing to the analog top's vdd, as the benches'
  drivers do.
- **The coil.** The coil is in the netlist (the DCO's level) but in no drawn cell: the
  integrator draws it between the tank nodes outp and outn. Its pi model:
  - L 1.00 nH differential, as two halves of 0.5 nH around a centre node that goes nowhere.
  - Series R 1.005 ohm in each half, 2.01 ohm in all, for Q 10 at 3.2 GHz.
  - At each end, 40 fF of oxide capacitance to a substrate node and 300 ohm of substrate
    resistance to vss. These are estimates for a ~200 um octagonal two-turn top-metal coil.

  The tank and fine banks are sized for 1.0 nH (2.47 pF differential at 3.2 GHz). Another
  inductance moves every band. The Q of 10 is the model's and is constant today: plain R, L
  and C that follow neither corner nor temperature. A later issue makes the coil's loss follow
  temperature. With the coil's series resistance as the kit's top-metal resistor, which does,
  the DCO at tt moved 13.2 MHz at fixed codes over -40 to 125 C instead of 7.9 (benches/
  dco_band.sp by hand in band 26, not the product's netlist), inside the hold margin at tt; the
  other corners were not run with it in the band that holds 3.2 GHz.
- **Reference.** The reference's phase noise is an input condition: white -150 dBc/Hz at
  100 MHz (0.5 ps rms, 10 kHz to 50 MHz). The rj row's estimate includes this reference,
  and a noisier reference adds to it. The reference enters through one kit clkbuf_4.
- **clk_out.** clk_out is a CMOS clock at 3.2 GHz from cml2cmos #out, with no duty trim. The
  duty rows judge it under the load of the operating conditions (one clkbuf_8 input, ~20 fF
  of wire, ~50 fF behind the clkbuf_8). In the buffer bench the drive is a differential sine
  of 0.85 V peak through 100 ohm a side, below the least amplitude that the DCO gives in the
  band that holds 3.2 GHz at the locked corners (0.78 V for duty_ss_cold). A heavier load
  than that is not simulated.
- **The logic's clocks.** `ref_clk` clocks everything except the div32 domain: the band
  search's 13-bit div32 counter with its Gray code, and the watchdog's div32 side. `div32`
  comes from the analog top's `div32_lg`, a separate driver, so that the logic's load does not
  slow the detector's edge. In our benches the logic's `ref_clk` is the reference buffer's
  output inside the analog top. That net is not a port of spice/dunestrobe.sp, so the
  integrator must bring it out or clock the logic from the same source. The second way was
  not simulated. `early` changes after the falling reference edge and is sampled at the
  rising edge with ~4.5 ns of margin (a design figure of the detector's netlist). The
  crossings between the two domains are the div32 count's Gray code through two flops and the
  watchdog's two-flop synchronisers; the watchdog's flag also reaches the lock pin
  combinationally and the status read's register unsynchronised (a host samples that register
  a cycle later).
- **What the logic's flow signs off.** The rows logic_power, setup_slack, hold_slack and
  route_violations come from the kit's stock OpenROAD flow on sky130hd: routed with no
  violation, no negative slack at the slow and fast corners with a 5% derate, and the logic's
  power for the power goal. The flow is the bench `flow` (flow/run.py, two cores, 789 s of
  CPU in CI-32 beside the analog benches); its figures are in the table (see Performance). The slow corner is the kit's ss
  view at 1.60 V and -40 C, below the product's least supply; ORFS's own `make lvs` fails on
  sky130hd as installed and is not run, so the routed logic has no LVS of its own.
- **Co-simulation.** `make rtl` builds the d_cosim library build/rtl/cosim_top.so from rtl/*.sv
  with ngspice's vlnggen (Verilator). The wrapper `cosim_top` holds `dunestrobe_core`, which
  is the logic without its register block. Band, icode and k are overridden from its pins,
  hold_wide comes from a pin, and SETTLE is 4, so a deck runs the same logic from presets.
  Its bit map is in "cosim_top: d_cosim bit map" (rtl/cosim_ports.md), and the build stops
  if Verilator's port order changes. The loop decks set the clock-to-out delay on the d_cosim
  model (200 ps in the transistor run).

## The drawn coarse bank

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
failed; the switch went to W 50 and the fixed MIM pair then in `spice/dco.sp` to 10.7 um to
keep band 0 near 3.52 GHz (docs/failures.md); the core's temperature-compensating capacitors
now stand in that pair's place.  The loop's rows in the table above run on the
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

## Crossings of the corners (`make crossings`, out of CI)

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
| fine units: I LSB over P unit (the C-V bench then, 0.9 V common mode, shared drivers) | 0.511 | 0.500 | 0.516 | 0.498 | <= 0.5; since the I bank's 6/7 (R38), 0.427 to 0.428 at the tank's operating point at every crossing (docs/failures.md) |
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
and add at the crossings), the DCO's start-up margin at band 63 (`dco_startup_margin`) and one wrong sign of the detector at
ss_cold (`crossing_bbpd_ss_cold`).  Not run at the crossings: the DCO's large-signal band
table (the range and step above are the AC table's estimates), the loop, noise.  At ss_cold the
output buffer gives no rail-to-rail clock at band 63's 0.44 V (2.74 GHz; the buffer deck by hand through the crossing's header): that
band never carries the 3.2 GHz output, and the divider is driven at 1.0 V there by this target.
These figures are of the DCO's core before its temperature compensation: `make crossings` has
not run on the present core.

## The logic's flow (bench `flow`)

`flow/run.py` takes the logic (dunestrobe_logic with its registers) through ORFS on sky130hd
(CORNERS slow and fast: the kit's ss view at 1.60 V, -40 C, the slowest at or below the
product's 1.71 V, and ff at 1.95 V, -40 C; ref_clk 10 ns, div32 8 ns, their crossings bounded
by 4 ns; `early` 5 ns into the cycle), then times the routed block with its extracted
parasitics one corner at a time with a 5% derate, and reports power at the typical view with
the clocks at their periods, `early` at 0.5 a cycle and the APB inputs at 0.02 (a stated,
vectorless activity).  The detailed router takes one access point a cell pin, and the global
route's antenna repair puts diodes alone (the flow's jumpers were not kept by the detailed
route, which then routed a second time: flow/grt_antenna.tcl).  The core is placed at 35%
utilisation (112 653 um2 of core).  CI-32's run: setup slack +0.194 ns at slow and +3.06 ns at
fast, hold +0.100 ns at slow and +0.110 ns at fast, no DRC marker, antenna violation or
unrouted net, 5.50 mW, **697 s of wall and 789 s of CPU** beside the analog benches (setup_slack
met at the fourth recorded attempt, and again after RECENTRE's change with the read data
registered and the utilisation at 35%: docs/failures.md).  The power goal is the loop bench's analog power at tt plus this.  The
flow's `make lvs` fails on sky130hd as installed and is not run.

## What was not simulated

- **Periodic noise.** ngspice has no periodic noise analysis, and its devices are silent in
  transient. Random jitter and phase noise are estimates: the DCO's impulse sensitivity from
  charge kicks in one transient, .noise at bias points of the cycle (cyclostationary noise
  beyond those frozen points is not run), the tail's pushing, and the detector's and
  divider's noise, through the model's linearised loop. The estimate is made at tt only.
  The jitter of a noiseless transient is never given as random jitter.
- **The reference's noise.** The reference's noise is an assumption in the model. No transistor
  or settling run has it.
- **The closed loop on transistors.** The loop on transistors is never run from cold start at
  any corner. At every corner it runs as two runs:
  - A settling run, with a behavioural DCO and divider fitted to that corner's benches, the
    transistor detector and the logic in d_cosim. It starts from preset codes (no search, no
    trim), goes through wide gear to narrow gear and holds lock.
  - A transistor run of every analog block, started in lock and held in wide gear, for 26
    reference cycles. It counts 32 DCO cycles in each of the first ten and corrects a 20 ps
    reference step.

  Narrow gear on transistors, the band search, the trim, loss of lock and cold start run only
  in the model and in the RTL benches. The model is compared with the transistors only on the
  wide-gear step (model_match).
- **Layout.** Only the coarse bank is drawn and extracted. The extraction is capacitance only.
  The resistance of its rails and spines is put back as a lumped estimate, one kit met4
  resistor a side, checked against an RC ladder in .ac. Every other block is a schematic with
  junction areas and wire-load estimates (Cw_*, one rule, "Wire loads in the schematics").
  The coil is the pi model above.
- **Mismatch.** In CI, only the output buffer's duty runs under mismatch (30 fixed-seed
  samples a corner, and 30 for duty_ss_cold). The narrow P step under mismatch (`make
  pstep-mm`, 30 samples at tt) ran out of CI, before the bank was drawn, on a deck that holds
  the P bank and fine units but not the coarse bank.
  A bench of one fine unit under mismatch gave the unit's spread. The detector's offset, the
  divider, the DCO core and the coarse and I banks have no mismatch run.
- **Crossings of the corners.** These are a make target out of CI (`make crossings`: each
  block's shortest bench at four crossings, on an older commit's circuits). They do not run
  the DCO's large-signal band table, the loop or noise. Only duty_ss_cold is held in CI.
- **Supply.** Supply noise, supply steps and the supply's impedance are not simulated in any
  bench. A supply ramp is simulated only for the bias's start-up and the DCO tail's settling.
- **The quadrature output.** It is not built.
- **The logic's gates.** The logic runs as RTL in every simulation: in d_cosim (Verilator) in
  the loop decks, and in Icarus and cocotb around the model in its own bench. The kit's stock
  OpenROAD flow places and routes it and signs off its timing, route and power (the flow
  rows), but no gate-level netlist of it is simulated.
- **Temperature.** The DCO at fixed codes runs at -40, 25 and 125 C on transistors, at every
  corner's process, supply and passives (the blocks bench's temperature runs, in the band that
  holds 3.2 GHz at the corner's own temperature). A temperature move while locked runs only in
  the cocotb bench around the model (RTL and model) on that drift, taken between the three
  temperatures as the quadratic through them. The DCO bench reads its tank ~22 ns after a
  kick start, before the core's tail gate settles; the settled whole top ran only by hand
  (see "Loss of lock"). The coil's loss does not follow temperature.
- **Reliability.** The project has run no electromigration, IR-drop, ageing or ESD analysis.
