* dco_bands_ac: small-signal resonance of the LC DCO (spice/dco.sp) in every coarse band, at
* I min and I max: a quick tuning table beside the transient bench (benches/dco_tune.sp), which
* is the figure that counts (it sees the large-signal shift; see docs/img/tuning.png).
* The whole DCO with its loads (div2_cml, cml2cmos #out) as in benches/dco_startup.sp; bank
* lines static from DC sources through 100 ohm, P lines at plo = 66 (early = 0).  For each
* band 0..63 and I code 0 and 4095 (lines altered between runs): .op, then AC 2.3 to 4.1 GHz
* with a 1 A differential test current; f0 where Im(Ytot) = 0 (Ytot includes the core's
* negative conductance; f0 is the small-signal tank resonance).
* Prints fss_b<N>_imin_ghz and fss_b<N>_imax_ghz for every band.
* Doesn't run: large signal, mismatch, noise.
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

.param plo=66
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
vsplo0 splo0 0 {vdd*(floor((plo)/1)-2*floor((plo)/2))}
rsplo0 splo0 plo0 100
vsplo1 splo1 0 {vdd*(floor((plo)/2)-2*floor((plo)/4))}
rsplo1 splo1 plo1 100
vsplo2 splo2 0 {vdd*(floor((plo)/4)-2*floor((plo)/8))}
rsplo2 splo2 plo2 100
vsplo3 splo3 0 {vdd*(floor((plo)/8)-2*floor((plo)/16))}
rsplo3 splo3 plo3 100
vsplo4 splo4 0 {vdd*(floor((plo)/16)-2*floor((plo)/32))}
rsplo4 splo4 plo4 100
vsplo5 splo5 0 {vdd*(floor((plo)/32)-2*floor((plo)/64))}
rsplo5 splo5 plo5 100
vsplo6 splo6 0 {vdd*(floor((plo)/64)-2*floor((plo)/128))}
rsplo6 splo6 plo6 100
vsi si 0 0
rsi si ilines 100
vse se 0 0
rse se early 100
vref vref 0 {vdd}
rref vref 0 1g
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
let vddv = v(vref)
set vddval = "$&vddv"

alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b0_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 0 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b0_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 0 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b1_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 1 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b1_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 1 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b2_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 2 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b2_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 2 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b3_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 3 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b3_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 3 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b4_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 4 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b4_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 4 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b5_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 5 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b5_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 5 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b6_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 6 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b6_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 6 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b7_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 7 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b7_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 7 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b8_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 8 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b8_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 8 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b9_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 9 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b9_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 9 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b10_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 10 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b10_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 10 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b11_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 11 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b11_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 11 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b12_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 12 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b12_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 12 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b13_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 13 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b13_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 13 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b14_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 14 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b14_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 14 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b15_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 15 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b15_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 15 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b16_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 16 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b16_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 16 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b17_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 17 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b17_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 17 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b18_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 18 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b18_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 18 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b19_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 19 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b19_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 19 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b20_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 20 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b20_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 20 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b21_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 21 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b21_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 21 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b22_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 22 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b22_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 22 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b23_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 23 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b23_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 23 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b24_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 24 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b24_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 24 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b25_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 25 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b25_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 25 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b26_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 26 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b26_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 26 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b27_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 27 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b27_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 27 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b28_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 28 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b28_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 28 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b29_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 29 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b29_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 29 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b30_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 30 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b30_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 30 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = 0
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b31_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 31 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b31_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 31 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b32_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 32 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b32_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 32 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b33_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 33 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b33_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 33 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b34_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 34 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b34_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 34 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b35_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 35 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b35_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 35 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b36_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 36 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b36_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 36 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b37_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 37 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b37_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 37 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b38_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 38 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b38_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 38 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b39_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 39 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b39_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 39 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b40_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 40 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b40_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 40 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b41_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 41 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b41_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 41 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b42_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 42 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b42_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 42 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b43_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 43 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b43_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 43 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b44_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 44 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b44_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 44 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b45_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 45 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b45_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 45 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b46_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 46 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b46_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 46 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = 0
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b47_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 47 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b47_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 47 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b48_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 48 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b48_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 48 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b49_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 49 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b49_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 49 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b50_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 50 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b50_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 50 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b51_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 51 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b51_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 51 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b52_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 52 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b52_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 52 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b53_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 53 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b53_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 53 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b54_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 54 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b54_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 54 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = 0
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b55_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 55 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b55_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 55 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b56_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 56 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b56_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 56 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b57_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 57 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b57_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 57 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b58_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 58 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b58_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 58 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = 0
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b59_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 59 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b59_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 59 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b60_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 60 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b60_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 60 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = 0
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b61_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 61 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b61_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 61 at I max"
end
destroy
alter vsb0 dc = 0
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b62_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 62 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b62_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 62 at I max"
end
destroy
alter vsb0 dc = $vddval
alter vsb1 dc = $vddval
alter vsb2 dc = $vddval
alter vsb3 dc = $vddval
alter vsb4 dc = $vddval
alter vsb5 dc = $vddval
alter vsi dc = 0
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b63_imin_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 63 at I min"
end
destroy
alter vsi dc = $vddval
ac lin 181 2.3e9 4.1e9
let yti = imag(1/(v(outp) - v(outn)))
let f0 = -1
meas ac f0 when yti=0
if f0 > 0
  let f0g = f0/1e9
  echo "fss_b63_imax_ghz = $&f0g"
else
  echo "Error: dco_bands_ac: no resonance in band 63 at I max"
end
destroy
.endc
.end
