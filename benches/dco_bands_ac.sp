* dco_bands_ac: the DCO's band table from the small-signal resonance of every coarse band
* (design review R17): for each band 0..63, f at I min (code 0) and I max (code 4095) with the
* P bank at the base code 68 (phi = plo = 68, early = 0), and the P bank's resonance shift
* from 68 to 76 (bit 3 of the P code, 8 units) at I min.  The blocks bench corrects the table
* for the large-signal shift with transients at three bands (benches/dco_band.sp) and builds
* the model's band table from it (dunestrobe.dco.model_params).
* The whole DCO (spice/dco.sp) with its loads (div2_cml, cml2cmos #out) as in
* benches/dco_band.sp, bias from spice/bias.sp; bank lines static from DC sources through
* 100 ohm, set by alter in one control loop over the bands.  Each resonance at I min and I
* max: 11 AC points at 1 MHz steps around the value extrapolated from the two bands before
* (1 A differential test current); in the first two bands, or if no zero lies there, AC over
* 2.3 .. 4.1 GHz at 100 MHz steps and then 7 points at 1 MHz around its zero.  The P 76 state:
* 7 points at 1 MHz around the P 68 value.  f0 where Im(Ytot) = 0 (Ytot includes the core's
* negative conductance: the small-signal tank resonance), interpolated linearly here (meas
* keeps 7 digits, 1 kHz at 3.2 GHz); over 1 MHz that errs by < 0.1 kHz (the zero's curvature
* error h^2/8f), far below a P unit (~30 kHz): the table agrees within 32 Hz with one read by a
* coarse sweep in every band (tt, 2026-12-22).
* Prints fss_b<N>_imin_ghz, fss_b<N>_imax_ghz and fss_b<N>_p8_khz (f at P 68 less f at P 76,
* I min) for N = band_first .. band_last; and the control ac_p_zero_khz: band band_first's
* P 68 resonance read again after the P 76 run (must read 0).
* Doesn't run: large signal (the correction's transients do), mismatch, noise.
* CPU (user+sys, schematic, 2026-12-22): 53 s at tt by hand (the same deck with a coarse sweep in
* every band: 73 s at tt, 81 s ss, 85 s ff).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/dco_core.sp
.include ../spice/coarse_bank.sp
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.include ../spice/div2_cml.sp
.include ../spice/cml2cmos.sp
.include ../spice/coil.sp
.include ../spice/dco.sp

.param band_first=0 band_last=63
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias

vsb0 sb0 0 0
rsb0 sb0 b0 100
vsb1 sb1 0 0
rsb1 sb1 b1 100
vsb2 sb2 0 0
rsb2 sb2 b2 100
vsb3 sb3 0 0
rsb3 sb3 b3 100
vsb4 sb4 0 0
rsb4 sb4 b4 100
vsb5 sb5 0 0
rsb5 sb5 b5 100
vsplo0 splo0 0 0
rsplo0 splo0 plo0 100
vsplo1 splo1 0 0
rsplo1 splo1 plo1 100
vsplo2 splo2 0 0
rsplo2 splo2 plo2 100
vsplo3 splo3 0 0
rsplo3 splo3 plo3 100
vsplo4 splo4 0 0
rsplo4 splo4 plo4 100
vsplo5 splo5 0 0
rsplo5 splo5 plo5 100
vsplo6 splo6 0 0
rsplo6 splo6 plo6 100
vsi si 0 0
rsi si ilines 100
vse se 0 0
rse se early 100
* values the control section reads (no .param is visible there)
vref vref 0 {vdd}
rref vref 0 1g
vbf vbf 0 {band_first}
rbf vbf 0 1g
vbl vbl 0 {band_last}
rbl vbl 0 1g
xdco outp outn b0 b1 b2 b3 b4 b5 ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines ilines
+ ilines ilines ilines ilines ilines ilines ilines ilines plo0 plo1 plo2 plo3 plo4 plo5 plo6
+ plo0 plo1 plo2 plo3 plo4 plo5 plo6 early vdd 0 ibdco dco
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 1 180
racp outp 0 1g
racn outn 0 1g
.control
op
let vddv0 = v(vref)
let bfirst0 = v(vbf)
let blast0 = v(vbl)
set s_vdd = "$&vddv0"
set s_bf = "$&bfirst0"
set s_bl = "$&blast0"
* the loop's vectors live in the constants plot (each analysis's plot is destroyed after use)
setplot const
let vddv = $s_vdd
let bfirst = $s_bf
let blast = $s_bl
let zero = 0
let fcv = vector(2)
let fzv = vector(2)
* the two bands before, by state (0 = I min, 3 = I max)
let fp1 = vector(4)
let fp2 = vector(4)
let band = bfirst
while band le blast
  set bs = "$&band"
  let bit0 = vddv*(band - 2*floor(band/2))
  let bit1 = vddv*(floor(band/2) - 2*floor(band/4))
  let bit2 = vddv*(floor(band/4) - 2*floor(band/8))
  let bit3 = vddv*(floor(band/8) - 2*floor(band/16))
  let bit4 = vddv*(floor(band/16) - 2*floor(band/32))
  let bit5 = vddv*(floor(band/32) - 2*floor(band/64))
  alter vsb0 dc = $&bit0
  alter vsb1 dc = $&bit1
  alter vsb2 dc = $&bit2
  alter vsb3 dc = $&bit3
  alter vsb4 dc = $&bit4
  alter vsb5 dc = $&bit5
* P = 68 (bits 2 and 6), I min
  alter vsplo2 dc = $&vddv
  alter vsplo3 dc = $&zero
  alter vsplo6 dc = $&vddv
  alter vsi dc = $&zero
* the states: 0 = I min P 68, 1 = I min P 76, 2 = I min P 68 again (control, first band
* only), 3 = I max P 68
  let fst = vector(4)
  let st = 0
  while st lt 4
    if st eq 1
      alter vsplo3 dc = $&vddv
    end
    if st eq 2
      alter vsplo3 dc = $&zero
    end
    if st eq 3
      alter vsi dc = $&vddv
    end
    if (st eq 0) or (st eq 3)
* I min or I max: first try 11 points at 1 MHz around the value extrapolated from the two
* bands before (the coarse step varies slowly), else (the first two bands, or no zero
* there) a coarse sweep over 2.3 .. 4.1 GHz and 7 points at 1 MHz around its zero
      let att = 0
      if band lt bfirst + 2
        let att = 1
      end
      let fzv[0] = -1
      while (fzv[0] le 0) and (att lt 2)
        if att eq 0
          let fcv[0] = 2*fp1[st] - fp2[st]
          let fa = fcv[0] - 5e6
          let fb = fcv[0] + 5e6
          let npt = 11
        else
          ac lin 19 2.3e9 4.1e9
          let yti = imag(1/(v(outp) - v(outn)))
          let f0 = -1
          meas ac f0 when yti=0
          if f0 le 0
            echo "Error: dco_bands_ac: no resonance in band $bs state $&st (coarse)"
          end
          let fcv[0] = f0
          destroy
          setplot const
          let fa = fcv[0] - 3e6
          let fb = fcv[0] + 3e6
          let npt = 7
        end
        ac lin $&npt $&fa $&fb
        let yti = imag(1/(v(outp) - v(outn)))
        let fr = real(frequency)
        let k = 0
        while k lt npt - 1
          if (fzv[0] le 0) and (yti[k]*yti[k+1] le 0) and (yti[k] ne yti[k+1])
            let fzv[0] = fr[k] - yti[k]*(fr[k+1] - fr[k])/(yti[k+1] - yti[k])
          end
          let k = k + 1
        end
        destroy
        setplot const
        let att = att + 1
      end
      if fzv[0] le 0
        echo "Error: dco_bands_ac: no resonance in band $bs state $&st"
      end
      let fst[st] = fzv[0]
    end
    if (st eq 1) or ((st eq 2) and (band eq bfirst))
* fine sweep: 7 points at 1 MHz around the coarse zero
      let fa = fst[0] - 3e6
      let fb = fst[0] + 3e6
      ac lin 7 $&fa $&fb
      let yti = imag(1/(v(outp) - v(outn)))
      let fr = real(frequency)
* the zero by linear interpolation here (meas keeps only 7 digits, 1 kHz at 3.2 GHz)
      let fz = -1
      let k = 0
      while k lt 6
        if (fz lt 0) and (yti[k]*yti[k+1] le 0) and (yti[k] ne yti[k+1])
          let fz = fr[k] - yti[k]*(fr[k+1] - fr[k])/(yti[k+1] - yti[k])
        end
        let k = k + 1
      end
      if fz le 0
        echo "Error: dco_bands_ac: no resonance in band $bs state $&st (fine)"
      end
      let fst[st] = fz
      destroy
      setplot const
    end
    let st = st + 1
  end
  let fp2[0] = fp1[0]
  let fp2[3] = fp1[3]
  let fp1[0] = fst[0]
  let fp1[3] = fst[3]
  let fimin = fst[0]/1e9
  let fimax = fst[3]/1e9
  let p8 = (fst[0] - fst[1])/1e3
* print (not echo) for all the digits (numdgt); the names carry the band
  let fss_b{$bs}_imin_ghz = fimin
  let fss_b{$bs}_imax_ghz = fimax
  let fss_b{$bs}_p8_khz = p8
  print fss_b{$bs}_imin_ghz fss_b{$bs}_imax_ghz fss_b{$bs}_p8_khz
  if band eq bfirst
    let ac_p_zero_khz = (fst[2] - fst[0])/1e3
    print ac_p_zero_khz
  end
  let band = band + 1
end
.endc
.end
