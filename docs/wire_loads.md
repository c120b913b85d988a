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
bank's mux row and its `early` route to the logic in `bbpd.sp`; the divider's `div32` route to
the detector in `divider.sp`; `ref`'s route in `dunestrobe.sp`, and in the detector benches
that stand in for the top level, `benches/bbpd.sp` and `benches/pbank_delay.sp`).  A drawn
block loses its `Cw_*` and is simulated extracted.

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

The tank gains 89 fF a side (~45 fF differential); the fixed MIM pair in `dco.sp` went from
12.3 to 11.85 um to give it back, so the band table stays where it was (see the README's
results for the run after the change).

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
