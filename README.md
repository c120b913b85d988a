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
            | lock_detect (run statistics), sequencer (wide -> narrow -> lock)    | |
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
dco, divider, dunestrobe), `rtl/` (loop_filter, lock_detect, sequencer, dunestrobe_logic,
cosim_top for d_cosim), `benches/` (plain ngspice decks), `dunestrobe/` (the bench runner,
the command bench and the measurement code), `tests/` (pytest and Icarus benches).

## Results

Every figure below is a schematic simulation (no block is drawn yet, so nothing is
extracted) or, where it says so, a run with the behavioural DCO and divider; none is a
phase-domain model figure, because the model is not built yet.  All come from one run,
**CI-2**: `.ci/run` (`signoff run signoff/dunestrobe.toml`, every bench at tt, ss and ff) in a
fresh clone of commit e88442a on 2026-12-21; verdict SIGNOFF OPEN, 68 minutes on 8 cores.

| row or figure | tt | ss | ff | limit | bench, kind |
|---|---|---|---|---|---|
| **lock_typical / lock**: settling run held and transistor run counted and corrected | 1 | 1 | 1 | 1 | loop |
| settling run: divided clock late at start (ps) | 1125 | 1093 | 1152 | >= 1000 | loop, behavioural DCO and divider, transistor detector, logic in d_cosim |
| settling run: lock flag up at (us); dev. over the last 200 cycles (ps) | 15.45; 0.31 | 15.45; 0.56 | 16.73; 0.95 | +-4 ps, flag up | loop, as above |
| settling run: phase pp over 128 cycles after the gear shift (ps); relapses | 1.89; 0 | 2.07; 0 | 1.60; 0 | R3 | loop, as above |
| transistor run: DCO cycles in each of the first 10 reference cycles | 32 | 32 | 32 | 32 | loop, every analog block on transistors, logic in d_cosim |
| transistor run: 20 ps step seen (ps); moved back over cycles 5-10 (ps); cycles to return | -17.4; +21.6; 6 | -21.4; +18.4; 7 | -19.1; +18.4; 6 | right sign | loop, as above |
| analog power in lock (mW) | 12.87 | 12.52 | 13.76 | 36 at tt | loop, transistor run |
| range: covered span (GHz) | 3.081 .. 3.319 | 3.036 .. 3.304 | 3.111 .. 3.320 | 3.12 .. 3.28 covered | blocks (20 bands a corner), schematic |
| least overlap of adjacent bands (%) | 82.5 | 78.4 | 86.5 | >= 20 | blocks, schematic |
| P unit in the DCO, centre band (kHz) | 40.4 | 27.8 | 39.5 | (26 to 32 planned) | blocks (dco_tune; its P readings scatter by ~+-20 kHz between bands and runs), schematic |
| I LSB in the DCO, centre band (kHz) | 14.37 | 13.99 | 14.68 | (13 to 14 planned) | blocks, schematic |
| narrow P step (kHz) | pending | pending | pending | 120 .. 180 at the trim's code | the trim is not built; at the bench's own k: 121 / 139 / 158 |
| one P unit / one I LSB by C-V at 1 V peak (kHz) | 29.9 / 13.8 | 30.1 / 13.5 | 32.0 / 14.3 | R4 | blocks (fine_unit_cv), schematic |
| DCO power, centre band (mW); amplitude at I min (V peak diff.) | 7.87; 1.04 | 7.79; 1.01 | 8.28; 1.07 | 0.8 .. 1.4 V planned | blocks, schematic |
| coarse switch off-state peak \|Vgs\| (V) | 2.12 | 2.06 | 2.25 | 5 V device (R10) | blocks, schematic |
| divider divides 2.6, 3.2 and 3.8 GHz | yes | yes | yes | every band (R12) | blocks, schematic |
| divider delay / power at 3.2 GHz | 0.62 ns / 3.18 mW | 0.80 ns / 2.95 mW | 0.49 ns / 3.43 mW | | blocks, schematic |
| detector: ref to early_raw (ns); wrong signs at +-20 .. +-0.01 ps | 0.19; 0 | 0.26; 0 | 0.15; 0 | ~0.3 | blocks (bbpd), schematic |
| P bank delay after the sampling edge (ns / reference cycles) | 0.49 / 0.049 | 0.68 / 0.068 | 0.35 / 0.035 | R1 | blocks (pbank_delay), schematic |
| bias: ib_dco (uA) / power (mW) | 49.5 / 0.27 | 52.7 / 0.27 | 49.1 / 0.28 | +-20%, 0.4 mW | blocks, schematic |
| **duty** of clk_out at 3.2 GHz, 30 mismatch samples a corner (%) | 48.7 .. 51.4 over all 90 | | | 47 .. 53 | buffer, schematic |
| **reset_known**: unknown outputs in Icarus | 0 | | | 0 | logic, RTL |
| DJ, jitter transfer, RJ, lock time, model match | pending | pending | pending | | the model is not built |
| logic power, slack, route violations; the power goal | pending | | | | the logic's flow is not built |

## Set-up and the two commands

The project needs, on PATH: `signoff` (the project's sign-off command; its last line is its
verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means every failing item stands on
`signoff/pending`), ngspice 45 with d_cosim, Verilator (vlnggen), Icarus Verilog, and the
SKY130 kit under `$PDK_ROOT`.  Python packages are pinned in `requirements.txt` and installed
by both commands.  On a fresh machine:

    make loop     # the main job: the whole loop at the typical corner (signoff sim ... loop --corner tt)
    make test     # the tests, the pending list, and signoff run on each configuration (what CI runs)

`.ci/run` installs what it uses and runs `make test`.  One bench at one corner while working:
`signoff sim signoff/dunestrobe.toml blocks --corner tt` (or `loop`, `buffer`), or one deck by
hand: `python3 -m dunestrobe.spice benches/dco_tune.sp --corner tt -p band=27`.

## Where things are

- `signoff/dunestrobe.toml`: the configuration (kind models, the nine leaves, benches blocks,
  loop, buffer, logic); `signoff/dunestrobe.limits.toml` is the locked specification's limits;
  `signoff/pending`: every row not met yet and every part not built, with its reason.
- Plots (small PNGs, each made by a committed tool): `docs/img/tuning.png` (tuning of every
  band, small-signal, and the transient bands run; tools/plot_tuning.py),
  `docs/img/lock_settle.png` (the settling run's lock transient and the transistor run's step;
  tools/plot_lock.py), `docs/img/gmid.png` (gm/ID tables; tools/gmid_tables.py),
  `docs/img/fine_unit_cv.png` (the fine units' C-V; tools/plot_fine_cv.py).
- `docs/review.md`: the design review's findings R1 to R12, the test or run that shows each,
  and its status; `docs/design_review.rst`: the cases of the second review of the plan;
  `docs/failures.md`: each design failure met, with its cause and fix; `docs/gmid_tables.md`:
  the gm/ID and delay tables the sizes come from.
