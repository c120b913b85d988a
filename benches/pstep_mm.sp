* pstep_mm: the narrow P step under mismatch at the code the trim picks (design review R18,
* second review of the plan, case 1).  Kit mismatch models on (MC_MM_SWITCH = 1), fixed seed.
*
* Each of 30 samples is one set of the P bank's groups, instanced from spice/pbank.sp itself
* (pbank_g0 .. pbank_g3: every code the narrow step uses around B = 68 for k <= 9, each on its
* own current probe; pbank_g5 + pbank_g6, what the trim toggles between B + G = 116 and
* B - G = 20, on one probe).  Every device is its own instance, so mismatch is per device;
* groups 5 and 6's identical cells are one device with m = n, mult = n as in the bank (the kit
* scales the mismatch sigma by 1/sqrt(w l mult): the sum of n independent cells, which is all
* the trim sees).  Each sample's lines switch once inside one transient, from its own kit
* drivers as in the bank (buf_1/inv_1 for groups 0..3, buf_2/inv_2 for 5, buf_4/inv_4 for 6),
* so the same devices give both states; each group's step is the differential capacitance
* after less before, from the fundamental of its current in quadrature with the drive (as
* benches/fine_unit_cv.sp) over ncy (3) whole cycles before and after the switch.
* Drive: the tank's swing and common mode (benches/dco_tune.sp, tt band 27: 1.02 V peak
* differential, tank_cm 1.17 V): a sine at fr of a (0.51 V a side) around vcm (1.17 V),
* through 1 mohm (with 1 ohm the drive sagged as 30 samples switched and a group whose lines
* hold read -4.3 aF).
*
* Per sample (in the control loop, not unrolled): the trim's unit u = C(groups 5+6)/96, the
* trim's code k = round(ktarget / (u sens)) clamped to 1..31 (docs/logic.md, the trim: the
* freeze's offset cancels, so k rests on the mean unit of the toggled groups), the narrow
* codes phi = 68 + ceil(k/2), plo = 68 - floor(k/2), and the narrow step
* C(phi) - C(plo) = sum over groups 0..3 of (bit of phi - bit of plo) C(group), in kHz with
* sens, the tank's kHz per aF differential: the DCO bench's P unit over this deck's mean unit
* at the same swing (tt: 30.41 kHz over 45.86 aF = 0.663; ff: 30.84 over 46.77 = 0.659).
* Prints: pstep_khz_s<i> and pstep_k_s<i> for each sample; pstep_mm_{min,max,mean,sigma}_khz,
* pstep_mm_out (samples outside plo_khz .. phi_khz), pstep_mm_kmin/kmax;
* punit_mm_{mean,sigma}_af (group 0: one unit a sample), trim_unit_{mean,sigma}_af; a "grp"
* line a sample (its five group steps in aF) for other targets by hand; controls with known
* answers: an ideal 1 fF a side must read cref_diff_af = 500 (both windows), and a 4-unit
* group whose lines hold must read zero_step_af ~ 0.  A failed measure prints an Error line.
* Seeds: ngspice draws every device's mismatch at parse time, one draw a device, so the 30
* samples are 30 instances of one sample subcircuit (5 rows of 6); re-drawing in a loop with
* mc_source does not work here: the header's .option seed resets the generator at each parse
* and every sample came out the same (tried, 2026-12-22).  With groups 5 and 6 built unit by
* unit (13,320 mismatched devices, each instance its own model) ngspice passed 7.7 GB setting
* up: they stay grouped.
* Results (schematic, by hand 2026-12-22, ktarget 140, the trim's first target):
*   tt (defaults): 145.1 .. 157.3 kHz, mean 151.4, sigma 3.08 kHz; 0 of 30 outside 120 .. 180;
*     k = 5 in all; one unit 45.2 aF, sigma 2.95 (6.5%); the trim's unit 45.78, sigma 0.09;
*     controls: cref 500.04 aF, zero step 0.000 aF.  CPU 316 s (one thread, machine loaded
*     ~10 on 8 cores; 1.9 GB).
*   ff (-p vcm=1.28 -p a=0.53 -p sens=0.659, the tank of ff band 41): 149.8 .. 157.4 kHz, mean
*     153.7, sigma 1.93; 0 of 30 outside; k = 5 in all; one unit 46.3 aF, sigma 1.85.  CPU 340 s.
*   tt again with ktarget 150, the trim's target now (`make pstep-mm`, 2026-12-22): the same
*     145.1 .. 157.3 kHz, mean 151.4, sigma 3.08, 0 of 30 outside, k = 5 in all.  CPU 342 s.
*   Attempts (design review R18; docs/failures.md keeps the record): 1, the bank of 127 minimum
*   units: 115 .. 180 kHz, sigma 14.3, 2 of 30 out (vcm 1.0, 1 ohm, 0.648 kHz/aF), and with this
*   deck's defaults k = 4 in all 30: 124.8 .. 140.6, mean 130.7, sigma 3.7; 2, 0.5 um
*   difference cells dl 40/35: sigma 5.7 (vcm 1.0); 3, dl 35/35 (the bank now): above.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param MC_MM_SWITCH=1
.option seed=11
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pbank.sp
.param fr=3.2e9 vcm=1.17 a=0.51
.param sens=0.663 ktarget=150 pb=68 plo_khz=120 phi_khz=180
* windows: ncy cycles from cycle 1, the switch at cycle ncy+1.25, ncy cycles from cycle ncy+3
.param ncy=3
.param ta0={1/fr} ta1={(1+ncy)/fr} tsw={(ncy+1.25)/fr} tb0={(ncy+3)/fr} tb1={(2*ncy+3)/fr}
.param tmax={1/(200*fr)}

* one probed group: current probes a side, the differential current times cos(w t)
.subckt probe p n dp dn q
vmp p dp 0
vmn n dn 0
bq q 0 v=0.5*(i(vmp)-i(vmn))*cos(2*pi*fr*time)
.ends probe

* one sample: groups 0..3 and 5+6 with the bank's line drivers, from the shared edge sw
.subckt psamp p n sw vdd
xd sw 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xb0 up 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xi0 up 0 0 vdd vdd cb0 sky130_fd_sc_hd__inv_1
xp0 p n dp0 dn0 q0 probe
xg0 dp0 dn0 c0 cb0 0 pbank_g0
xb1 up 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xi1 up 0 0 vdd vdd cb1 sky130_fd_sc_hd__inv_1
xp1 p n dp1 dn1 q1 probe
xg1 dp1 dn1 c1 cb1 0 pbank_g1
xb2 up 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xi2 up 0 0 vdd vdd cb2 sky130_fd_sc_hd__inv_1
xp2 p n dp2 dn2 q2 probe
xg2 dp2 dn2 c2 cb2 0 pbank_g2
xb3 up 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xi3 up 0 0 vdd vdd cb3 sky130_fd_sc_hd__inv_1
xp3 p n dp3 dn3 q3 probe
xg3 dp3 dn3 c3 cb3 0 pbank_g3
xb5 up 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xi5 up 0 0 vdd vdd cb5 sky130_fd_sc_hd__inv_2
xb6 up 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_4
xi6 up 0 0 vdd vdd cb6 sky130_fd_sc_hd__inv_4
xpt p n dpt dnt qt probe
xg5 dpt dnt c5 cb5 0 pbank_g5
xg6 dpt dnt c6 cb6 0 pbank_g6
.ends psamp
* six samples a row, five rows: 30 samples
.subckt prow p n sw vdd
xs0 p n sw vdd psamp
xs1 p n sw vdd psamp
xs2 p n sw vdd psamp
xs3 p n sw vdd psamp
xs4 p n sw vdd psamp
xs5 p n sw vdd psamp
.ends prow

vdd vdd 0 {vdd}
vsw sw0 0 pwl(0 0 {tsw} 0 {tsw+50p} {vdd})
rsw sw0 sw 100
vsp sp 0 sin({vcm} {a} {fr} 0 0 0)
vsn sn 0 sin({vcm} {-a} {fr} 0 0 0)
rsp sp p 1m
rsn sn n 1m
xr0 p n sw vdd prow
xr1 p n sw vdd prow
xr2 p n sw vdd prow
xr3 p n sw vdd prow
xr4 p n sw vdd prow
* controls: an ideal 1 fF a side (known answer 500 aF differential), and a 4-unit group whose
* lines hold (c = 0, cb = 1 from kit cells): its step must read ~0
xpr p n dpr dnr qr probe
crefp dpr 0 1f
crefn dnr 0 1f
xhb 0 0 0 vdd vdd ch sky130_fd_sc_hd__buf_1
xhi 0 0 0 vdd vdd cbh sky130_fd_sc_hd__inv_1
xpz p n dpz dnz qz probe
xgz dpz dnz ch cbh 0 pbank_g2
* numbers the control block reads (1 Gohm loads)
vpar1 par1 0 {fr}
rpar1 par1 0 1g
vpar2 par2 0 {a}
rpar2 par2 0 1g
vpar3 par3 0 {sens}
rpar3 par3 0 1g
vpar4 par4 0 {ktarget}
rpar4 par4 0 1g
vpar5 par5 0 {ncy}
rpar5 par5 0 1g
vpar6 par6 0 {pb}
rpar6 par6 0 1g
vpar7 par7 0 {plo_khz}
rpar7 par7 0 1g
vpar8 par8 0 {phi_khz}
rpar8 par8 0 1g
.options method=trap klu
.tran {tmax} {tb1} 0 {tmax}

.control
run
let frq = v(par1)[0]
let amp = v(par2)[0]
let sens = v(par3)[0]
let ktgt = v(par4)[0]
let ncy = v(par5)[0]
let pb = v(par6)[0]
let lo = v(par7)[0]
let hi = v(par8)[0]
let ta0 = 1/frq
let ta1 = (1+ncy)/frq
let tb0 = (ncy+3)/frq
let tb1 = (2*ncy+3)/frq
* aF differential per unit of (integral after - integral before)
let cscale = 2/(ta1-ta0)/(2*pi*frq*2*amp)*1e18
let nfail = 0
* ---- controls ----
let qa = -1
let qb = -1
meas tran qa integ v(qr) from=$&ta0 to=$&ta1
meas tran qb integ v(qr) from=$&tb0 to=$&tb1
let cref_a = qa*cscale
let cref_b = qb*cscale
if (cref_a > 450) & (cref_a < 550) & (cref_b > 450) & (cref_b < 550)
  echo "cref_diff_af = $&cref_a"
  echo "cref_diff_b_af = $&cref_b"
else
  echo "Error: pstep_mm: the ideal 1 fF control reads $&cref_a and $&cref_b aF, not 500"
  let nfail = nfail + 1
end
let qa = -1
let qb = -1
meas tran qa integ v(qz) from=$&ta0 to=$&ta1
meas tran qb integ v(qz) from=$&tb0 to=$&tb1
let zero_step = (qb - qa)*cscale
echo "zero_step_af = $&zero_step"
if abs(zero_step) > 2
  echo "Error: pstep_mm: a group that does not switch reads a step of $&zero_step aF"
  let nfail = nfail + 1
end
* ---- the samples ----
let nsamp = 30
let cg = vector(5)
let pk = vector(30)
let pstep = vector(30)
let punit = vector(30)
let utrim = vector(30)
let is = 0
set gq = q
foreach r xr0. xr1. xr2. xr3. xr4.
  foreach s xs0. xs1. xs2. xs3. xs4. xs5.
    let ig = 0
    foreach g 0 1 2 3 t
      let qa = -1
      let qb = -1
      meas tran qa integ v($r$s$gq$g) from=$&ta0 to=$&ta1
      meas tran qb integ v($r$s$gq$g) from=$&tb0 to=$&tb1
      if (qa = -1) | (qb = -1)
        echo "Error: pstep_mm: measure of group $g in sample $&is failed"
        let nfail = nfail + 1
      end
      let cg[ig] = (qb - qa)*cscale
      let ig = ig + 1
    end
    let c0 = cg[0]
    let c1 = cg[1]
    let c2 = cg[2]
    let c3 = cg[3]
    let c4 = cg[4]
    echo "grp $&is $&c0 $&c1 $&c2 $&c3 $&c4"
    let u = cg[4]/96
    let utrim[is] = u
    let punit[is] = cg[0]
    if u*sens > 0
      let k = floor(ktgt/(u*sens) + 0.5)
    else
      echo "Error: pstep_mm: sample $&is has a trim unit of $&u aF"
      let nfail = nfail + 1
      let k = 1
    end
    if k < 1
      let k = 1
    end
    if k > 31
      let k = 31
    end
    let cphi = pb + ceil(k/2)
    let cplo = pb - floor(k/2)
    if (cplo < 64) | (cphi > 79)
      echo "Error: pstep_mm: k = $&k leaves groups 0..3 (codes $&cplo .. $&cphi)"
      let nfail = nfail + 1
    end
    let st = 0
    let ig = 0
    let w = 1
    while ig < 4
      let bphi = floor(cphi/w) - 2*floor(cphi/(2*w))
      let bplo = floor(cplo/w) - 2*floor(cplo/(2*w))
      let st = st + (bphi - bplo)*cg[ig]
      let ig = ig + 1
      let w = 2*w
    end
    let pk[is] = k
    let pstep[is] = st*sens
    let pkhz = pstep[is]
    echo "pstep_khz_s$&is = $&pkhz"
    echo "pstep_k_s$&is = $&k"
    let is = is + 1
  end
end
* ---- statistics ----
let pm = mean(pstep)
let ps = sqrt(mean((pstep - pm)*(pstep - pm))*nsamp/(nsamp-1))
let pmin = vecmin(pstep)
let pmax = vecmax(pstep)
let nout = 0
let is = 0
while is < nsamp
  if (pstep[is] < lo) | (pstep[is] > hi)
    let nout = nout + 1
  end
  let is = is + 1
end
let um = mean(punit)
let us = sqrt(mean((punit - um)*(punit - um))*nsamp/(nsamp-1))
let tm = mean(utrim)
let tsd = sqrt(mean((utrim - tm)*(utrim - tm))*nsamp/(nsamp-1))
let kmin = vecmin(pk)
let kmax = vecmax(pk)
if nfail = 0
  echo "pstep_mm_min_khz = $&pmin"
  echo "pstep_mm_max_khz = $&pmax"
  echo "pstep_mm_mean_khz = $&pm"
  echo "pstep_mm_sigma_khz = $&ps"
  echo "pstep_mm_out = $&nout"
  echo "pstep_mm_kmin = $&kmin"
  echo "pstep_mm_kmax = $&kmax"
  echo "punit_mm_mean_af = $&um"
  echo "punit_mm_sigma_af = $&us"
  echo "trim_unit_mean_af = $&tm"
  echo "trim_unit_sigma_af = $&tsd"
else
  echo "Error: pstep_mm: $&nfail checks failed"
end
.endc
.end
