# Wire loads in the schematics (design review R15)

Every `Cw_*` in a schematic is **length estimate x one rule**, and each carries a comment with
its length estimate, so that no route gets a quarter of the load of a similar route elsewhere
(R15: the top level used 0.04 fF/um for ~200 um routes where `bbpd.sp` used 0.2 fF/um).

## The rule

Capacitance per micrometre of route, to ground:

    C/L = c_area * W + 2 * c_perim + 2 * c_side / (2 * s_min + offset)

the wire's bottom plate and its two fringes to the substrate, plus one neighbour on each side
at twice the layer's minimum spacing (half the tracks used), a quiet neighbour counted to
ground.  The coefficients are the kit's own: the Magic technology file of the kit
(`sky130A.tech`), section `extract`, style `ngspice`, the nominal variant ("Parasitic
capacitance values", units aF/um^2 for area and aF/um for perimeter and sidewall; Magic takes
a sidewall coupling as c_side / (separation + offset) per um of facing edge):

| layer  | c_area aF/um^2 | c_perim aF/um | c_side aF/um, offset um | min W / s um | C/L at min W, fF/um |
|--------|----------------|---------------|-------------------------|--------------|---------------------|
| metal1 | 25.78 | 40.57 | 44, 0.25  | 0.14 / 0.14 | 0.251 (0.273 at W 1) |
| metal2 | 17.5  | 37.76 | 50, 0.3   | 0.14 / 0.14 | 0.250 (0.265 at W 1) |
| metal3 | 12.37 | 40.99 | 74, 0.40  | 0.3 / 0.3   | 0.234 (0.242 at W 1) |
| metal4 | 8.42  | 36.68 | 94, 0.57  | 0.3 / 0.3   | 0.237 (0.243 at W 1) |
| metal5 | 6.32  | 38.85 | 155, 0.5  | 1.6 / 1.6   | 0.172 (0.180 at W 3) |

(Isolated, no neighbour, the same wires give 0.08 to 0.10 fF/um: the fringe dominates a narrow
wire, so the layer matters little.)  Rounded, one rule for the whole design:

- **signal routes, metal1 to metal4, minimum width to 1 um: 0.25 fF/um**;
- **tank rails and other wide top-metal (metal5, 1.6 to 3 um) routes: 0.18 fF/um**.

Length estimates are from the devices' sizes (a block's internal net: the strap across the
devices it joins) and, between blocks, from the floorplan estimate of the top level (about
200 um for ref, div32, early_raw and early).  Each route is counted once: a route between two
blocks sits in the block whose bench must see it (the detector's `early_raw` route to the P
bank's mux row and its `early` route to the logic in `bbpd.sp`; the divider's two routes, `div32`
to the detector and `div32_lg` to the logic, in `divider.sp` (its subcircuit `div32_drivers`,
which the detector benches instantiate too); `ref`'s route in `dunestrobe.sp`, and in the
detector benches that stand in for the top level, `benches/bbpd.sp` and
`benches/pbank_delay.sp`).  A drawn block loses its `Cw_*` and is simulated extracted.

Pin loads of what lies outside the analog netlist are the benches' (kit cells or capacitors
at the Liberty's pin capacitance), not `Cw_*`: the logic's `div32_lg` carries 37 flops' clock pins:
the band search's 26 counter flops, `bin_q` and `gray_q` of `rtl/band_search.sv` (CW = 13 bits
each), and the watchdog's 11 in `rtl/ref_watchdog.sv`'s div32 domain (design review R42), each
as `sky130_fd_sc_hd__dfrtp_1` (the flop with an asynchronous active-low reset that
`posedge div32 or negedge arst_n` maps to), CLK 1.788 fF each in
`sky130_fd_sc_hd__tt_025C_1v80.lib`: 66.2 fF, as one capacitor in every bench that holds the
divider, the top level or `div32_drivers`.  (A synthesis may merge `gray_q[12]` with
`bin_q[12]`, which hold the same bit: 36 pins, 1.8 fF less.)

Not covered: coupling between the two tank rails counted differentially (the rule counts a
neighbour to ground), the cap corners of the tech file's other variants, and via and contact
capacitance.

## The DCO's files

The DCO's files (`dco.sp`, `dco_core.sp`, `coarse_bank.sp`, `ibank.sp`, `pbank.sp`) followed
the rule later, in one change; their own length comments now stand beside every `Cw_*`
(tank rails metal5, 0.18 fF/um; the rest 0.25 fF/um; lengths in the coarse bank assumed until
it is drawn):

| file | Cw_* before | length | the rule gives (now) |
|---|---|---|---|
| `dco.sp` | Cw_outp/outn 25 fF | ~400 um metal5 | 72 fF |
| `coarse_bank.sp` | Cw_outp/outn 20 fF | ~300 um metal5 | 54 fF |
| `ibank.sp` | Cw_outp/outn 6 fF | ~60 um metal5 | 11 fF |
| `ibank.sp` | Cw_tb0..62, Cw_bb0..5 0.5 fF | ~5 um | 1.25 fF |
| `pbank.sp` | Cw_outp/outn 4 fF | ~40 um metal5 | 7.2 fF |
| `pbank.sp` | Cw_x0..6 0.5 fF | ~5 um | 1.25 fF |
| `pbank.sp` | Cw_c/cb<g> 0.4 .. 6.7 fF (counted for the old 127-unit bank) | 3 um + 1 um a cell (groups of 1, 1, 1, 1, 2, 4, 8 cells) | 1.0, 1.0, 1.0, 1.0, 1.25, 1.75, 2.75 fF |
| `dco_core.sp` | Cw_outp/outn 10, Cw_tail 20, Cw_ibias 5 fF | ~55 um metal5, ~80 um, ~20 um | unchanged (the lengths were written) |
| `coarse_bank.sp` | Cw_na/nb 1 fF a unit; Cw_d/g 2 .. 10 fF | ~4 um a unit; 8 .. 40 um | unchanged (the lengths were written) |

The tank gains 89 fF a side (~45 fF differential); the fixed MIM pair then in `dco.sp` went
from 12.3 to 11.85 um to give it back, so the band table stays where it was (see the README's
results for the run after the change).  The tank's fixed capacitance is now the core's pair of
temperature-compensating MOS capacitors (`dco_core.sp`), and `dco.sp` holds no MIM pair.

The coarse bank has since been drawn (`layout/coarse_bank.py`): its `Cw_*` rows above are gone
from `coarse_bank.sp`, and the benches simulate its extraction.  The extraction held 3.2 pF
of wiring in all at W 90 and 2.8 pF at W 50 (signoff's figure `coarse_bank.wiring_fF`); at
W 90 the all-off bank read 1042 fF differential at tt against 724 fF for the schematic with the
estimates above: the estimates of a unit's na/nb wiring (1 fF) were some 10 times short of
what the switch's interdigitated stripes add (docs/failures.md).  The switch went to W 50, and
the fixed MIM pair to 10.7 um.

## Effect at tt (schematic, ngspice, 2026-12-22)

Runs of this change at tt (`python3 -m dunestrobe.spice benches/DECK --corner tt`), before
and after the rule (detector internals, its `early_raw`/`early` routes, and the benches' pin
loads: ref 25 fF on the bench's buf_2 for the top's 50 fF on its clkbuf_4, div 10 fF):

| figure | before | after |
|---|---|---|
| `benches/bbpd.sp`: ref pin -> early_raw, clear decision (ns) | 0.195 | 0.211 |
| ref pin -> early (ns) / margin to the logic's edge (ns) | 5.269 / 4.587 | 5.577 / 4.196 |
| threshold at the pins, dt_os_pin (ps) | 16.3 | 8.2 |
| div slope at the pin (mV/ps) | 32.4 | 16.0 |
| sweep_errors (wrong decisions at >= 0.01 ps) | 0 | 1 (at -0.01 ps) |
| `benches/pbank_delay.sp`: ref -> slowest mux output (ns) | 0.488 | 0.505 |
| ref -> slowest group line (ns) | 0.640 | 0.658 |

The one new sweep error comes from div's slope at the pin, halved by its 10 fF route on the
bench's buf_2 (the last TSPC's inverter drives about as much): the same deck with the pins at
3 fF and the new detector loads kept sweep_errors at 0, and with the pins at 25/10 fF and the
old detector loads it read 1 (tt, both): the detector's memory of ~0.2 mV is 0.01 to 0.02 ps
on a 16 mV/ps edge.  A stronger div32 driver restores the slope; the loop bench
(bench_loop.py) stops on sweep_errors != 0.

A 200 um div32 route (50 fF) on the divider's last inverter, tried first, slowed div to
3.9 mV/ps at the pin and moved the threshold by -66 ps; 50 fF of ref on the bench's buf_2
moved it past the bench's +-200 ps search: long routes for div32 and ref need a driver at
their start, or the detector beside the divider (the length used here).

## div32's two drivers (design review R22)

`div32` was one net from the last TSPC stage's own output inverter to the detector and to the
logic; the benches loaded it with the detector's 40 um route only and the transistor run tied
the logic's div input to 0 V.  Now the last stage's q (`q32`, ~10 um to the drivers, 2.5 fF)
feeds two kit clock buffers beside it (`div32_drivers` in `spice/divider.sp`):

| branch | load | driver (Liberty, tt, 10-90%) |
|---|---|---|
| `div32`, detector | Cw_div32 10 fF (~40 um) + StrongARM input ~5 fF | clkbuf_8: ~45 ps (buf_2 ~80, clkbuf_4 ~62) |
| `div32_lg`, logic | Cw_div32_lg 50 fF (~200 um) + 37 dfrtp_1 CLK pins 66.2 fF | clkbuf_4: ~0.3 ns |

The detector benches (`benches/bbpd.sp`, `pbank_delay.sp`, `bbpd_noise.sp`) drive their div
through the same subcircuit, with the logic's pins on its second output, so a change of the
drivers is seen by them; the transistor run feeds the logic's div input (adc_bridge into
d_cosim) from `div32_lg`.  Runs of this change (`python3 -m dunestrobe.spice benches/bbpd.sp
--corner X`, schematic, 2026-12-23, on a loaded machine):

| figure | tt | ss | ff |
|---|---|---|---|
| div slope at the detector's pin (mV/ps) | 40.7 | 28.9 | 50.5 |
| threshold at the pins, dt_os_pin (ps) | 24.8 | 43.2 | 5.7 |
| sweep_errors (wrong decisions at >= 0.01 ps) / fine_misses (0.001 ps) | 0 / 1 | 0 / 0 | 0 / 0 |
| ref pin -> early_raw, clear decision (ns) | 0.211 | 0.280 | 0.153 |
| early's margin to the logic's edge (ns) | 4.196 | 3.990 | 4.325 |
| divider's delay to the detector's pin at 3.2 GHz (ns; the driver's part) | 0.711 (0.106) | 0.929 (0.151) | 0.552 (0.080) |

With clkbuf_4 on the detector's branch (tt) the slope read 26.9 mV/ps and the sweep was clean
too (threshold 19.3 ps); clkbuf_8 keeps the margin at ss.  The logic's branch hung on the
detector's driver (one driver for both branches: R22's shared net with a driver) slows the
detector's pin to 7.5 mV/ps, moves the threshold to -8.3 ps and decides +0.01 ps wrong (tt).

### The detector's threshold: bench, probes and loop

All three are read between the same two points, div minus ref at VDD/2 at the detector's
pins: the bench's `dt_os_pin_ps` from `v(div)`, `v(ref)`; the transistor run's probes from
`v(div32)`, `v(x1.ref)` as each probe came; its loop's (`loop.inloop_threshold`) from the
errors `loop.edge_errors` reads on the same two nodes of `tran_fast.txt`.  The loop bench
prints the bench's (a threshold-only run of `benches/bbpd.sp` at the transistor run's step)
beside the run's two.  Loop benches of this change (`signoff sim ... loop`, 2026-12-23; the
first tt run and ss with the run's earlier 3 ns probes, ff and the second tt run with 5 ns):

| ps | tt | ss | ff |
|---|---|---|---|
| bench (ref low 1.7 ns before the edge) | 24.8 | 43.2 | 5.7 |
| bench, ref low 5 ns (the product's 50% duty) | 25.6 | 44.9 | 6.0 |
| the run's loop: latest early .. earliest late error before the step | 25.0 .. 27.1; 25.7 .. 26.2 | 43.2 .. 43.5 | 6.6 .. 9.5 |
| the run's probes, 3 ns wide | 29.9 .. 31.8 | 49.0 .. 51.6 | |
| the run's probes, 5 ns wide (as the reference) | 24.9 .. 26.0 | | 7.5 .. 10.2 |

The bench lies within 1 ps of the loop's bracket at every corner: 0.2 (0.9 in the second run) /
0.03 / 0.9 ps under it at tt / ss / ff, and the 5 ns probes overlap it (tt, ff) (before this
change, at tt: bench 8.2, or 16.3 before the wire-load rule, against a loop at 12.2 and probes
at 17.5, on one weak net).  Not the cause of what is left (tt, threshold-only runs): the step
(24.82 ps at the run's 6.25 ps against 24.81 at 2 ps), the run's tolerances (24.90 with its
`.options`), the reference's stand-in (25.16 with the top's clkbuf_4 on 50 fF from 50 ohm,
against the bench's buf_2 on 25 fF) and the drivers' input edge (24.88 behind an inverter of
the last TSPC stage's q sizes).  The detector's threshold depends on what its inputs did while
ref was low: with the bench's preset edge 1.7 ns before the test it reads 24.8 ps at tt, 5 ns
25.7, 9.7 ns 26.0, from a DC start 35.0, and with div held high for the first 2 ns of a 7 ns
low phase ~32.3 (threshold-only runs on copies of the deck, tt).  That last case is the
transistor run's earlier probes: each probe was high 3 ns while the divided clock stays high 5
ns, so the latch saw div high for 2 ns of its reset phase, which the running reference never
shows it; the probes read 5 to 7 ps above the loop's threshold (4.7 at tt, 7.0 at ss), and the
run started that far from lock.  The probes are now high 5 ns, as the reference: 0.5 ps under
the loop's threshold at tt and 0.8 above at ff, and the run starts within a ps of lock.  What
moves inside the latch was not traced (the tail node's recharge through the input pair during
the reset phase is the likely one).  The bench keeps ref low 1.7 ns (`tlow`): the product's 5
ns costs ~57% more CPU (267 s against 170 at tt) and is no nearer the loop (inside its bracket
at tt, 1.4 ps above it at ss, 0.6 ps under it at ff).

Since CI-19 (commit 69afa8b) the transistor run takes no probes: it starts at the bench's
threshold (`xth0`, docs/failures.md, "CI within its budget"), and the loop bench prints the
two side by side.  CI-19: bench 24.82 / 43.17 / 5.79 ps, the run's loop 25.38 / 43.10 / 9.41 ps
at tt / ss / ff (at ff the run's pre-step errors lie 3.2 ps pp about a threshold 3.6 ps above
the bench's; the run locks and corrects the step there, model_match 1.18%).
