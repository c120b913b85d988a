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

RESULTS_TABLE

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
- `docs/review.md`: the design review's findings R1 to R12, the test or run that shows each,
  and its status; `doc/design_review.rst`: the cases of the second review of the plan;
  `docs/failures.md`: each design failure met, with its cause and fix; `docs/gmid_tables.md`:
  the gm/ID and delay tables the sizes come from.
