# cosim_top: d_cosim bit map

`build/rtl/cosim_top.so` (built by `make rtl` from `rtl/*.sv` with ngspice's `vlnggen`, i.e.
Verilator) holds `dunestrobe_core` (the logic without its register block; band, icode and k
overridden from the pins below, hold_wide from its pin, SETTLE = 4) behind one d_cosim
instance:

    acosim [ <28 inputs> ] [ <106 outputs> ] logic
    .model logic d_cosim simulation="$ROOT/build/rtl/cosim_top.so" delay=<clock-to-out>

Positions are 0-based, left to right in each bracket list.  Inputs are sampled by the logic
at the rising edge of `ref_clk` (position 0), div32 (position 3) clocks its own domain; the
outputs change `delay` after the edge.  (vlnggen's shim takes ports of at most 32 bits and
passes each Verilog port MSB first, in the order of Verilator's model class, grouped by C
width: so the wrapper has one input vector of 28 bits and four outputs of 26 or 27 bits, all
in the 32-bit class, and turns them into the positions below; `make rtl` stops if the port
order changes.)

## Inputs (28)

| position | signal | notes |
|---|---|---|
| 0 | ref_clk | reference clock, 100 MHz |
| 1 | rst_n | asynchronous, active low; released through two flops |
| 2 | early | detector output retimed on the falling ref edge (1 = DCO fast) |
| 3 | div32 | divided clock: the lock detector counts it (a window of 256 edges at 3.2 GHz) and the reference watchdog runs on it; it must be driven |
| 4 | hold_wide | 1 keeps the wide gear |
| 5..9 | k[0..4] | P trim code (position 5 + i is k[i]) |
| 10..15 | band[0..5] | preset coarse band (position 10 + i is band[i]) |
| 16..27 | icode[0..11] | preset I code (position 16 + i is icode[i]) |

## Outputs (106)

| position | signal | notes |
|---|---|---|
| 0..5 | band[0..5] | coarse band (the preset, registered) |
| 6..68 | it[0..62] | I bank thermometer lines: position 6 + j is it[j] = (j < icode[11:6]) |
| 69..74 | ib[0..5] | I bank binary lines = icode[5:0] |
| 75..81 | phi[0..6] | P code picked when early_raw = 1 (B + ceil(h)) |
| 82..88 | plo[0..6] | P code picked when early_raw = 0 (B - floor(h)) |
| 89 | lock | locked in the narrow gear, and no reference gap (`wd` low) |
| 90 | gear | 1 = wide, 0 = narrow |
| 91 | at_low | icode = 0 |
| 92 | at_high | icode = 4095 |
| 93 | ld_locked | the lock detector's state in either gear (observation) |
| 94..105 | icode[0..11] | the I code (observation) |

## Behaviour a deck relies on

- From reset until 4 cycles after the release (the sequencer's settle count) the outputs show
  the presets: band, icode (with it/ib), and the wide-gear P codes of k: phi = 68 + min(8k, 59),
  plo = 68 - min(8k, 59).  The first decision is taken at the 7th rising edge
  after rst_n rises (2 edges of synchroniser, 4 of settle, then the I path runs).
- Wide gear: each decision moves icode by 2 (early = 1 up; KI_WIDE = 2 LSB, design review
  R16; it was 8 before the band search and trim were added); narrow: by 1/8 (5 fraction bits,
  preset loaded with half an LSB).  Narrow codes: phi = 68 + ceil(k/2), plo = 68 - floor(k/2).
- Wide to narrow after the lock detector says locked: one masked window of 256 cycles after
  the settle, then two windows each with a good count (256 +- 2 rising div32 edges in the
  window's 256 reference cycles, i.e. div32 within ~0.8% of ref) and no run of equal
  decisions longer than 32.  Through the one-cycle state RECENTRE (no band step: the band is
  overridden), so the gear output falls one edge after ld_locked rises (the 776th rising
  edge after rst_n rises, tests/rtl/tb_lock.sv) and the narrow P codes follow one edge later;
  `lock` then needs one masked and two good windows in the narrow gear (768 cycles).  A run
  longer than 32, or a window whose count is not good, outside a masked window goes back to
  wide.  With div32 not driven, or off 32 x ref by more than ~0.8%, no window is good: the
  gear stays wide and `lock` stays 0.  `hold_wide` = 1 stays wide: at the first wide lock
  the sequencer passes RECENTRE and returns to WIDE, which restarts the lock detector, so
  ld_locked falls for one masked and two good windows (768 cycles) and then stays high.
- The reference watchdog: if ref_clk stops for more than 16 div32 edges while div32 runs,
  `lock` falls at the 19th div32 edge after the last reference edge; at the third reference
  edge after the gap the logic goes back to WIDE (lock detector restarted, icode kept).
- No time-out and no failure state is reached with the band overridden; lock, the gear and
  the codes behave as above for as long as the deck runs.
- Verilator is two-state: inputs passed as UNKNOWN (an adc_bridge input between in_low and
  in_high) are ignored, the previous value stays.
