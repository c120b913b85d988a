# Jitter budget

We split the output's jitter in lock into two kinds. Random jitter comes from the devices'
noise and the reference's: it differs from one cycle to the next, and we give it in ps rms,
integrated from 10 kHz to 50 MHz at the output. Deterministic jitter is the bang-bang loop's
limit cycle: the pattern of the loop's own corrections when it is locked and nothing is noisy.
We give it in ps peak to peak of the output's phase, taken from the continuous phase between
the reference edges (not only at the edges). The specification (Binding rows) sets random
jitter under 1.5 ps rms at typical (stretch 1.2 ps) and deterministic jitter under 4 ps peak
to peak at every corner (stretch 2 ps). The architecture (Budgets: Loop, Random jitter) sets
the design targets below them.

## Random jitter is an estimate

ngspice has no periodic noise analysis, and its devices are silent in transient. So no run
here measures random jitter, and the jitter of a noiseless run is never given as random
jitter: it is the deterministic jitter below. We estimate random jitter from simulated
sensitivities and device noise, at tt only (the row's corner), in the blocks bench:

- the DCO: its impulse sensitivity function from charge kicks in transient, and .noise of
  every device at bias points of its cycle, give L(f) by device group; the groups whose noise
  moves the tail current or the temperature compensation's well bias (bias, tail, tail_rc,
  tcomp) take their low-frequency part from the DCO's measured sensitivity to each, the two
  paths combined with their measured correlation (the decks run on the extracted coarse bank,
  with the other blocks as schematic);
- the detector: .noise of the schematic detector frozen at its integration bias, as an
  input-referred time sigma per decision;
- the divider: the schematic divider's edge rates, drive currents and transconductances in
  transient, with each driver's white drain noise integrated over its edge, as a sigma per
  divided edge;
- the reference: an assumption, not simulated. It is white at -150 dBc/Hz at 100 MHz, 0.503 ps
  rms over 10 kHz to 50 MHz, the input condition the datasheet states.

These go through the linearised loop (narrow gear, the trim's k, the detector gain
sqrt(2/pi)/sigma_e at the model's rms decision error):

    S_out(f) = |h_dco(f)|^2 S_dco(f) + |h_ref(f)|^2 (S_ref + S_det + S_div)

    S_dco = 2 L(f) / (2 pi f0)^2           S_ref = 2 L_ref / (2 pi f_ref)^2
    S_det = 2 sigma_det^2 Tref             S_div = 2 sigma_div^2 Tref

all one-sided time-jitter densities in s^2/Hz, with white detector and divider noise spread over
0 to 1/(2 Tref) = 50 MHz. h_ref is low-pass and h_dco high-pass, so the DCO's noise counts
mostly near and above the loop's bandwidth, and the reference, detector and divider count
inside it.

We split the DCO's part at the loop's -3 dB jitter-transfer bandwidth BW (`jtf_bw_mhz`, the
same linearised loop):

    rj_dco_below^2 = integral from 10 kHz to BW of |h_dco|^2 S_dco df
    rj_dco_above^2 = integral from BW to 50 MHz of |h_dco|^2 S_dco df

and the two add in quadrature to the DCO's whole.

The integral bank adds one more term. The loop filter's integral path carries five fraction
bits, and the bank takes only the integer code, so the bank's frequency is off the path's by a
truncation error uniform over one LSB. Taken as white frequency noise, one value a reference
cycle, with the LSB's frequency I_LSB at the centre band:

    S_f = 2 Tref I_LSB^2 / 12       S_quant = |h_dco|^2 S_f / (f^2 (2 pi f0)^2)

It enters where the DCO's own noise does. It is small: at the model's typed-in tt parameters
(I_LSB 14.4 kHz) it is 0.29 ps through a flat transfer and 0.018 ps through the loop, whose
h_dco falls as f^2 below the bandwidth. We keep it out of the row's figure `rj_rms_ps`, which
stays what the specification names (the estimate from the ISF and .noise), and print
`rj_with_quant_ps` beside it with the quantisation added in quadrature.

## Deterministic jitter: the limit cycle

In narrow gear the P path moves the divided edge by +-s_P a reference cycle, s_P = (k/2)
p_unit Tref / f, and the P bank reaches the divided clock a fraction a of the cycle after the
sample. The decisions come in runs of one and two, and the runs of two set the peak to peak:

    peak to peak, continuous phase    2 s_P
    peak to peak, at the edges        2 s_P (1 - a)

Since k p_unit is the narrow step, 2 s_P = step Tref / f: 0.47 ps at a 150 kHz step, 0.38 to
0.56 ps over the step row's 120 to 180 kHz. This closed form takes the integral path as
settled. The per-cycle model keeps it: its code dithers by one LSB on some cycles, each LSB
moving the divided edge by I_LSB Tref / f a cycle (about 0.045 ps at 14.4 kHz), and it moves
the limit cycle's peak to peak by under 1% at the model's typed-in corners. We print the I path's part as the simulated peak
to peak less the closed form (`dj_i_dither_ps`, sign kept) and the LSB's move
(`dj_i_lsb_step_ps`).

## The architecture's budget

| part | budget | figure in the tables |
|---|---|---|
| DCO above the bandwidth | <= 0.3 ps rms (needs L(1 MHz) <= -106 dBc/Hz) | `rj_dco_above_bw_ps` |
| reference in band | <= 0.2 ps rms | `rj_ref_ps` |
| detector and divider | <= 0.25 ps rms | `rj_det_ps`, `rj_div_ps` in quadrature |
| sum | <= 0.5 ps rms (row 1.5, stretch 1.2) | `rj_rms_ps` |
| deterministic jitter | <= 1.5 ps pp (row 4, stretch 2) | `dj_pp_ps` |

The architecture budgets nothing for the DCO below the bandwidth: the loop suppresses it
there, and what is left of it shows in the tables against the sum alone.

The reference's share is set by the input condition and the loop, not by a block: its white
0.503 ps over 50 MHz passes h_ref's noise bandwidth, which the peaking and the P path's lag
make about 1.4 times the -3 dB bandwidth. At a 7 MHz bandwidth that is about 0.22 ps, just
above the 0.2 ps line; the line holds for a bandwidth under about 5.5 MHz. The jitter-transfer
row (2 to 8 MHz) allows either.

For deterministic jitter the architecture's hand figure was 3 s to 4 s of the 0.22 ps
correction (0.7 to 0.9 ps); the closed form above gives 2 s_P, a half to two thirds of that, and
the model's limit cycle follows the closed form.

## The figures

The tables below are generated from a signoff run by a tool, between the two markers; they
are rewritten from the final CI run. Each figure names its source, its run and its kind
(model, schematic or extracted).

<!-- generated by tools/jitter_budget.py: begin -->
Generated by tools/jitter_budget.py from run CI-32 (verdict OPEN); not edited by hand.

Random jitter, 10 kHz to 50 MHz at the output, at tt (bench blocks); the DCO's part is split at the linearised loop's jitter-transfer bandwidth at tt, 6.67 MHz (`jtf_bw_mhz`).

| source | ps rms | budget (architecture) | kind |
|---|---|---|---|
| DCO below the bandwidth, 10 kHz .. 6.67 MHz (`rj_dco_below_bw_ps`) | 0.217 | none | model estimate from ISF and .noise (extracted coarse bank, the rest schematic) |
| DCO above the bandwidth, 6.67 .. 50 MHz (`rj_dco_above_bw_ps`) | 0.0529 | <= 0.3 | model estimate from ISF and .noise (extracted coarse bank, the rest schematic) |
| DCO, whole (`rj_dco_ps`) | 0.223 | none | model estimate from ISF and .noise (extracted coarse bank, the rest schematic) |
| reference, assumed white -150 dBc/Hz, 0.5 ps rms at the input (`rj_ref_ps`) | 0.22 | <= 0.2 | assumption (the input condition, not simulated) |
| detector (`rj_det_ps`) | 0.00699 | with the divider | model estimate from .noise at the integration bias (schematic) |
| divider (`rj_div_ps`) | 0.0604 | with the detector | model estimate from edge rates and drive currents in transient (schematic) |
| detector and divider | 0.0608 | <= 0.25 | the two rows above in quadrature |
| total, the rj row: <= 1.5, stretch <= 1.2 (`rj_rms_ps`) | 0.319 | <= 0.5 | model estimate (the rows above) |
| the I bank's quantisation, beside the row (`rj_quant_ps`) | 0.0158 | none | model (the band table's integral LSB) |
| total with the quantisation (`rj_with_quant_ps`) | 0.319 | none | model estimate (the rows above) |

The DCO's part by device group at tt (ps rms; the groups add in quadrature to the DCO's whole):

- bias (`rj_dco_bias_ps`): 0.173
- tcomp (`rj_dco_tcomp_ps`): 0.122
- tail (`rj_dco_tail_ps`): 0.0579
- tail_rc (`rj_dco_tail_rc_ps`): 0.03
- core_n (`rj_dco_core_n_ps`): 0.0175
- coil (`rj_dco_coil_ps`): 0.0137
- core_p (`rj_dco_core_p_ps`): 0.0131
- bank_metal (`rj_dco_bank_metal_ps`): 0.00447
- coarse_other (`rj_dco_coarse_other_ps`): 0.00368
- loads (`rj_dco_loads_ps`): 0.00105
- ibank (`rj_dco_ibank_ps`): 0.000431
- pbank (`rj_dco_pbank_ps`): 0.000213

The model computes no random jitter at ss and ff: the noise decks run at tt only, the corner of the specification's rj row.

Deterministic jitter in narrow-gear lock, noiseless, at tt, ss, ff (bench blocks).

| figure (ps) | tt | ss | ff | limits | kind |
|---|---|---|---|---|---|
| limit cycle, continuous phase (the dj row) (`dj_pp_ps`) | 0.463 | 0.457 | 0.459 | <= 4, stretch <= 2, target <= 1.5 | model on the corner's bench parameters (extracted coarse bank, schematic others) |
| limit cycle at the reference edges (`dj_edges_pp_ps`) | 0.406 | 0.379 | 0.416 | none | model on the corner's bench parameters (extracted coarse bank, schematic others) |
| the P path's limit cycle alone, 2 s_P (`dj_closed_pp_ps`) | 0.46 | 0.467 | 0.457 | none | model, closed form on the same parameters |
| the I path's dither: dj_pp_ps - dj_closed_pp_ps (`dj_i_dither_ps`) | 0.00309 | -0.00987 | 0.00169 | none | model on the corner's bench parameters (extracted coarse bank, schematic others) |
| one integral LSB's move a reference cycle, I_LSB Tref / f (`dj_i_lsb_step_ps`) | 0.0399 | 0.0391 | 0.0408 | none | model on the corner's bench parameters (extracted coarse bank, schematic others) |
<!-- generated by tools/jitter_budget.py: end -->
