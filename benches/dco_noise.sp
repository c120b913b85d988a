* dco_noise: the LC DCO's device noise at bias points of its cycle (.noise, no KLU: notes).
* The DCO as in benches/dco_isf.sp (band 26 = the band holding 3.2 GHz at tt, -p band=N;
* I code 2048; P code 68; div2_cml and cml2cmos #out loads; bias block).
* 1. A transient of tsettle (trap, T/100 steps, no KLU) with the tank free: the hold resistors
*    rhp/rhn are 1 Tohm.  One cycle is read after tsettle: the rising zero crossing t0 of
*    v(outp)-v(outn) (phase 0, as in benches/dco_isf.sp), the period T, and v(outp), v(outn)
*    at nph phases t0 + j*T/nph.
* 2. The hold resistors go to 1 uohm (alter), so bench sources vhp/vhn hold outp/outn; for each
*    phase j their DC values are set to that phase's v(outp), v(outn), and
*    - .noise of v(sn) = (I(vhp) - I(vhn))/2, the DIFFERENTIAL short-circuit noise current at
*      the tank (CCVS sense, 1 V per A), at two points a decade from 1 kHz to 100 MHz
*      (noise_lf_<j>.txt) and at
*      the oscillation's frequency f0 (noise_hf_<j>.txt); every device's contribution is
*      written (ascii raw of the noise1 plot) for
*      dunestrobe/noise.py, which groups them (core NMOS pair, core PMOS pair, tail mirror,
*      the tail gate's RC filter, bias block, coil, coarse bank, I bank, P bank, loads) and
*      takes white parts at f0 and
*      flicker at 10 kHz;
*    - .ac at 10 kHz of v(sn) for a 1 A current pulled out of the tail node (iact): the SIGNED
*      low-frequency transfer of the tail current into the differential tank current at that
*      phase (tail and bias flicker change sign over the cycle; .noise gives magnitudes only),
*      and of v(scm) = -(I(vhp) + I(vhn)), the tail current that reaches the held tank
*      (cm_tr_<j>: ~1, less the tail's own output conductance);
*    - at phase 0 only, .noise of v(vtc) (the compensation capacitors' well bias, dco_core), of
*      v(scm), and of their sum v(ssum) = v(vtc) + vsum_alpha*v(scm) (noise_vtc.txt,
*      noise_cm.txt, noise_vsum.txt, two points a decade from 1 kHz to 100 MHz): per device the
*      vtc noise, the tail current noise and, from the three, the real part of their
*      cross-spectrum, for the vtc path of dunestrobe/noise.py.  One point serves: vtc meets
*      the tank only at the capacitors' gates, which carry no DC current, so its bias and its
*      low-frequency impedance are the same at every held phase; the held point rather than
*      the DC point, so that the tail and the bias block carry the oscillation's currents.
*    This is the frozen (quasi-static) bias-point picture: at each phase the devices are at
*    their large-signal bias and the tank nodes are held; ngspice has no periodic noise analysis.
* Control: a 10 kohm resistor between two held nodes, read by the same kind of sense:
*   ctrl_r10k_pa_rthz (4kT/R: 1.283 pA/rtHz at 25 C).
* Prints: f_ghz, t0_ns, nph, ph_vp_<j>, ph_vn_<j> (held voltages), tail_tr_<j> (A/A, signed),
*   cm_tr_<j> (A/A), vtc_v (phase 0's DC), vsum_alpha (V/A),
*   ctrl_sense_zero (the sense at phase 0 with no AC drive: control, must be ~0), and for the
*   coarse switch's channel conductance, one unit fully on, alone (sw_unit_gds, S), so a
*   negative .noise figure of the bank's switches (notes: the kit's fully-on 5 V device gives
*   negative thermal noise) can be replaced by 4kT*gds through the unit's MIM pair, and a
*   positive one compared with it.
* Doesn't run: cyclostationary noise beyond the frozen bias points, mismatch, supply noise.
* CPU time (user+sys, one thread, tt, schematic, 2026-12-22, on a loaded 8-core
* machine): 72.5 s at nph 10, tsettle 8 ns, two .noise points a decade (155 s at nph 16,
* tsettle 18 ns, one a decade, before the tail gate filter).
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

.param band=26 pcode=68 nph=10 vsum_alpha=20
.param tsettle=8n
.param tmax={1/(100*3.30e9)}
vddo vddo 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 ibdco ibdiv bias
* static lines: band, P code (phi = plo), I code 2048, early 0
vsb0 sb0 0 {vdd*(floor((band)/1)-2*floor((band)/2))}
rsb0 sb0 b0 100
vsb1 sb1 0 {vdd*(floor((band)/2)-2*floor((band)/4))}
rsb1 sb1 b1 100
vsb2 sb2 0 {vdd*(floor((band)/4)-2*floor((band)/8))}
rsb2 sb2 b2 100
vsb3 sb3 0 {vdd*(floor((band)/8)-2*floor((band)/16))}
rsb3 sb3 b3 100
vsb4 sb4 0 {vdd*(floor((band)/16)-2*floor((band)/32))}
rsb4 sb4 b4 100
vsb5 sb5 0 {vdd*(floor((band)/32)-2*floor((band)/64))}
rsb5 sb5 b5 100
vsp0 sp0 0 {vdd*(floor((pcode)/1)-2*floor((pcode)/2))}
rsp0 sp0 p0 100
vsp1 sp1 0 {vdd*(floor((pcode)/2)-2*floor((pcode)/4))}
rsp1 sp1 p1 100
vsp2 sp2 0 {vdd*(floor((pcode)/4)-2*floor((pcode)/8))}
rsp2 sp2 p2 100
vsp3 sp3 0 {vdd*(floor((pcode)/8)-2*floor((pcode)/16))}
rsp3 sp3 p3 100
vsp4 sp4 0 {vdd*(floor((pcode)/16)-2*floor((pcode)/32))}
rsp4 sp4 p4 100
vsp5 sp5 0 {vdd*(floor((pcode)/32)-2*floor((pcode)/64))}
rsp5 sp5 p5 100
vsp6 sp6 0 {vdd*(floor((pcode)/64)-2*floor((pcode)/128))}
rsp6 sp6 p6 100
vion sion 0 {vdd}
rion sion ion 100
vioff sioff 0 0
rioff sioff ioff 100
vse se 0 0
rse se early 100
* ---- the DCO ----
xdco outp outn b0 b1 b2 b3 b4 b5 ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion
+ ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion ion ioff ioff ioff ioff ioff
+ ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff
+ ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff ioff p0 p1 p2 p3 p4 p5 p6 p0
+ p1 p2 p3 p4 p5 p6 early vddo 0 ibdco dco
* ---- its loads: div2_cml (divider's first stage) and cml2cmos #out, as in dco_tune ----
xdiv outp outn dvp dvn vdd 0 ibdiv div2_cml
Cw_dvp dvp 0 15f
Cw_dvn dvn 0 15f
xbuf outp outn clkout vdd 0 cml2cmos
Cw_clkout clkout 0 20f
* start: a 0.5 mA, 200 ps current kick into outp (bench source, 1 Mohm source resistance)
ikick outp 0 pwl(0 0 20p 0.5m 220p 0.5m 240p 0)
rkick outp 0 1meg
* ---- hold sources (bench): open (1 Tohm) in the transient, 1 uohm at the bias points ----
rhp outp hp 1e12
vhp hp 0 dc 0
rhn outn hn 1e12
vhn hn 0 dc 0
* differential sense: v(sn) = 0.5*I(vhp) - 0.5*I(vhn)  (CCVS, noiseless)
hsp sp 0 vhp 0.5
hsn sn sp vhn -0.5
* AC test current out of the tail node (0 A DC; the .noise input source too)
iact xdco.xcore.tail 0 dc 0 ac 1
* common-mode sense: v(scm) = -(I(vhp) + I(vhn)), the tail current into the held tank (CCVS)
hcp scp 0 vhp -1
hcn scm scp vhn -1
* v(ssum) = v(vtc) + vsum_alpha*v(scm) (noiseless VCVS): the third .noise of the cross-spectrum
evs ssum sx xdco.xcore.vtc 0 1
ecs sx 0 scm 0 {vsum_alpha}
* one coarse switch as spice/coarse_bank.sp sizes it (nfet_g5v0d10v5 W 50 / L 0.5, 10 fingers),
* fully on (G = vdd, D = S = 0), alone: its channel conductance for the 4kT*gds check of the
* bank's switch noise (the kit's fully-on 5 V device can give negative thermal noise: notes)
xswu swd swg sws 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10
+ ad={0.29*50/2} as={0.29*50/2} pd={10*(0.29+5)} ps={10*(0.29+5)}
vswg swg 0 {vdd}
vswd swd 0 0
vsws sws 0 0
* control resistor (bench): 10 kohm between two held nodes, sensed like the tank
vc1 ctla 0 dc 0 ac 1
rctl ctla ctlb 10k
vc2 ctlb 0 dc 0
hctl sctl 0 vc2 1
* params as node voltages for the control block (read only; 1 Gohm loads)
vp_nph pnph 0 {nph}
rp_nph pnph 0 1g
vp_ts pts 0 {tsettle*1e9}
rp_ts pts 0 1g
vp_alpha palpha 0 {vsum_alpha}
rp_alpha palpha 0 1g
.options method=trap
.tran {tmax} {tsettle+1.2n} 0 {tmax}
.control
set filetype=ascii
run
let nph = v(pnph)[0]
let ts0 = v(pts)[0]*1e-9
let alpha = v(palpha)[0]
echo "vsum_alpha = $&alpha"
let vd = v(outp) - v(outn)
let t0 = -1
let t1 = -1
meas tran t0 when vd=0 rise=1 td=$&ts0
meas tran t1 when vd=0 rise=2 td=$&ts0
if (t0 > 0) & (t1 > t0)
  let per = t1 - t0
  let f_ghz = 1/per/1e9
  let t0_ns = t0*1e9
  echo "f_ghz = $&f_ghz"
  echo "t0_ns = $&t0_ns"
  echo "nph = $&nph"
else
  echo "Error: dco_noise: no cycle found after tsettle"
  quit 1
end
let vps = vector(nph)
let vns = vector(nph)
let j = 0
while j < nph
  let tj = t0 + j*per/nph
  let a = -9
  let b = -9
  meas tran a find v(outp) at=$&tj
  meas tran b find v(outn) at=$&tj
  if (a = -9) | (b = -9)
    echo "Error: dco_noise: waveform sample $&j failed"
    quit 1
  end
  let vps[j] = a
  let vns[j] = b
  echo "ph_vp_$&j = $&a"
  echo "ph_vn_$&j = $&b"
  let j = j + 1
end
alter rhp = 1e-6
alter rhn = 1e-6
* white densities at the oscillation's own frequency (the coil's held-node current falls as
* 1/f: read at f0, not below)
let fw = 1/per
* control: 10 kohm between two held nodes, read by the same kind of sense (4kT/R: 1.283
* pA/rtHz at 25 C)
noise v(sctl) vc1 lin 2 1e9 1.001e9 1
setplot previous
let cn = onoise_spectrum[0]*1e12
echo "ctrl_r10k_pa_rthz = $&cn"
setplot tran1
let j = 0
while j < nph
  setplot tran1
  set jj = "$&j"
  let vpj = vps[j]
  let vnj = vns[j]
  alter vhp dc = $&vpj
  alter vhn dc = $&vnj
  let fw2 = fw*1.001
  set fws = "$&fw"
  set fw2s = "$&fw2"
  noise v(sn) iact dec 2 1e3 1e8 1
  setplot previous
  write noise_lf_{$jj}.txt all
  noise v(sn) iact lin 2 $fws $fw2s 1
  setplot previous
  write noise_hf_{$jj}.txt all
  ac lin 1 1e4 1e4
  let tr = real(v(sn))
  echo "tail_tr_$jj = $&tr"
  let cmt = real(v(scm))
  echo "cm_tr_$jj = $&cmt"
  if $jj = 0
    op
    let cz = v(sn)
    echo "ctrl_sense_zero = $&cz"
    let gu = @m.xswu.msky130_fd_pr__nfet_g5v0d10v5[gds]
    echo "sw_unit_gds = $&gu"
    let vv = v(xdco.xcore.vtc)
    echo "vtc_v = $&vv"
    noise v(xdco.xcore.vtc) iact dec 2 1e3 1e8 1
    setplot previous
    write noise_vtc.txt all
    noise v(scm) iact dec 2 1e3 1e8 1
    setplot previous
    write noise_cm.txt all
    noise v(ssum) iact dec 2 1e3 1e8 1
    setplot previous
    write noise_vsum.txt all
  end
  setplot tran1
  let j = j + 1
end
echo "noise_files_written = $&nph"
.endc
.end
