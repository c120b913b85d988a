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
