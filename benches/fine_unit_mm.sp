* fine_unit_mm: per-unit mismatch of the fine banks with the kit's mismatch models on
* (MC_MM_SWITCH=1, a fixed seed): 30 samples each of ONE P unit (pbank_cell, n = 1), ONE I LSB
* (ibank_lsb) and the I bank's 64-LSB carry (one thermometer unit against the six binary
* cells: code 63 -> 64).  Each sample's lines switch once inside one transient (kit cells from
* a 50 ps edge at 3.25 ns: each sample has its own buf_2/inv_2 pair that drives its 10 cell
* inputs), so the same devices give both states: the step is the difference of the
* differential capacitance measured over 7 cycles before (0.94-3.13 ns) and 7 cycles after
* (4.06-6.25 ns).  Drive: 3.2 GHz, a = 0.5 V a side around vcm = 0.9 V through 1 ohm.
* The 30 samples are 5 rows of 6 instances of one sample subcircuit (ngspice draws each
* device's mismatch at parse time, one draw a device); a control loop measures them.
* Figures: punit_af_s<i>, iunit_af_s<i>, carry_af_s<i> (each sample), punit/iunit/carry
* _mm_mean_af and _sigma_af (and _sigma_pct), carry_mm_min_af, all in aF differential; controls with known answers: an ideal 1 fF a side reads cref_diff_af =
* 500 in both windows, and a P unit whose lines hold reads zero_step_af ~ 0.
* This deck replaces an unrolled one (1,100 lines, each sample written out) with the same
* devices, drive and windows; the samples are other draws than that deck's (instance order).
* CPU: 361 s at tt (by hand, 2026-12-22, one thread, machine loaded ~10 on 8 cores; 1.9 GB).
* Results (tt, by hand 2026-12-22, the P unit of spice/pbank.sp's 0.5 um cells, dl 35 nm):
*   P unit 40.8 aF, sigma 7.5 (18%); I LSB 21.0 aF, sigma 6.1 (29%); 64-LSB carry 40.3 aF,
*   sigma 19.2, smallest -7.6 aF (one sample of 30 non-monotonic at this 0.9 V common mode);
*   controls: cref 499.9 aF, zero step -0.007 aF.  At the tank's own common mode (1.17 V, tt)
*   benches/pstep_mm.sp reads the P unit's sigma as 2.95 aF (6.5%).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param MC_MM_SWITCH=1
.option seed=11
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.param fr=3.2e9 vcm=0.9 a=0.5
.param ta0=0.9375n ta1=3.125n tb0=4.0625n tb1=6.25n

* one probed item: current probes a side, the differential current times cos(w t)
.subckt probe p n dp dn q
vmp p dp 0
vmn n dn 0
bq q 0 v=0.5*(i(vmp)-i(vmn))*cos(2*pi*fr*time)
.ends probe

* one sample: P unit and I LSB (lines up), carry (t0 up, b0..b5 down)
.subckt usamp p n sw vdd
xup sw 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdn sw 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xpp p n dpp dnp qp probe
xbp up 0 0 vdd vdd cp sky130_fd_sc_hd__buf_1
xip up 0 0 vdd vdd cbp sky130_fd_sc_hd__inv_1
xp dpp dnp cp cbp 0 pbank_cell n=1
xpi p n dpi dni qi probe
xbi up 0 0 vdd vdd ci sky130_fd_sc_hd__buf_1
xii up 0 0 vdd vdd cbi sky130_fd_sc_hd__inv_1
xi dpi dni ci cbi 0 ibank_lsb
xpc p n dpc dnc qc probe
xit up 0 0 vdd vdd tb sky130_fd_sc_hd__inv_1
xt dpc dnc tb 0 ibank_therm
xbb dn 0 0 vdd vdd cb sky130_fd_sc_hd__buf_1
xib dn 0 0 vdd vdd cbb sky130_fd_sc_hd__inv_1
xc0 dpc dnc cb cbb 0 ibank_lsb
xc1 dpc dnc cb cbb 0 ibank_cell dl=0.035
xc2 dpc dnc cb cbb 0 ibank_cell dl=0.07
xc3 dpc dnc cb cbb 0 ibank_cell dl=0.14
xc4 dpc dnc cb cbb 0 ibank_cell dl=0.28
xc5 dpc dnc cb cbb 0 ibank_cell dl=0.56
.ends usamp
.subckt urow p n sw vdd
xs0 p n sw vdd usamp
xs1 p n sw vdd usamp
xs2 p n sw vdd usamp
xs3 p n sw vdd usamp
xs4 p n sw vdd usamp
xs5 p n sw vdd usamp
.ends urow

vdd vdd 0 {vdd}
vsw sw0 0 pwl(0 0 3.25n 0 3.3n {vdd})
rsw sw0 sw 100
vsp sp 0 sin({vcm} {a} {fr} 0 0 0)
vsn sn 0 sin({vcm} {-a} {fr} 0 0 0)
rsp sp p 1
rsn sn n 1
xr0 p n sw vdd urow
xr1 p n sw vdd urow
xr2 p n sw vdd urow
xr3 p n sw vdd urow
xr4 p n sw vdd urow
* controls: an ideal 1 fF a side (500 aF differential), a P unit whose lines hold
xpr p n dpr dnr qr probe
crefp dpr 0 1f
crefn dnr 0 1f
xhb 0 0 0 vdd vdd ch sky130_fd_sc_hd__buf_1
xhi 0 0 0 vdd vdd cbh sky130_fd_sc_hd__inv_1
xpz p n dpz dnz qz probe
xz dpz dnz ch cbh 0 pbank_cell n=1
* numbers the control block reads (1 Gohm loads)
vpar1 par1 0 {fr}
rpar1 par1 0 1g
vpar2 par2 0 {a}
rpar2 par2 0 1g
.options method=trap klu
.tran 0.5p 6.25n 0 0.78125p

.control
run
let frq = v(par1)[0]
let amp = v(par2)[0]
let ta0 = 0.9375e-9
let ta1 = 3.125e-9
let tb0 = 4.0625e-9
let tb1 = 6.25e-9
let cscale = 2/(ta1-ta0)/(2*pi*frq*2*amp)*1e18
let nfail = 0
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
  echo "Error: fine_unit_mm: the ideal 1 fF control reads $&cref_a and $&cref_b aF, not 500"
  let nfail = nfail + 1
end
let qa = -1
let qb = -1
meas tran qa integ v(qz) from=$&ta0 to=$&ta1
meas tran qb integ v(qz) from=$&tb0 to=$&tb1
let zero_step = (qb - qa)*cscale
echo "zero_step_af = $&zero_step"
if abs(zero_step) > 2
  echo "Error: fine_unit_mm: a unit that does not switch reads a step of $&zero_step aF"
  let nfail = nfail + 1
end
let nsamp = 30
let st = vector(3)
let ps = vector(30)
let is_ = vector(30)
let cs = vector(30)
let is = 0
set gq = q
foreach r xr0. xr1. xr2. xr3. xr4.
  foreach s xs0. xs1. xs2. xs3. xs4. xs5.
    let ig = 0
    foreach g p i c
      let qa = -1
      let qb = -1
      meas tran qa integ v($r$s$gq$g) from=$&ta0 to=$&ta1
      meas tran qb integ v($r$s$gq$g) from=$&tb0 to=$&tb1
      if (qa = -1) | (qb = -1)
        echo "Error: fine_unit_mm: measure of $g in sample $&is failed"
        let nfail = nfail + 1
      end
      let st[ig] = (qb - qa)*cscale
      let ig = ig + 1
    end
    let ps[is] = st[0]
    let is_[is] = st[1]
    let cs[is] = st[2]
    let v0 = st[0]
    let v1 = st[1]
    let v2 = st[2]
    echo "punit_af_s$&is = $&v0"
    echo "iunit_af_s$&is = $&v1"
    echo "carry_af_s$&is = $&v2"
    let is = is + 1
  end
end
let pm = mean(ps)
let psd = sqrt(mean((ps - pm)*(ps - pm))*nsamp/(nsamp-1))
let im = mean(is_)
let isd = sqrt(mean((is_ - im)*(is_ - im))*nsamp/(nsamp-1))
let cm = mean(cs)
let csd = sqrt(mean((cs - cm)*(cs - cm))*nsamp/(nsamp-1))
let cmin = vecmin(cs)
let ppct = 100*psd/pm
let ipct = 100*isd/im
if (nfail = 0) & (psd > 0) & (isd > 0)
  echo "punit_mm_mean_af = $&pm"
  echo "punit_mm_sigma_af = $&psd"
  echo "punit_mm_sigma_pct = $&ppct"
  echo "iunit_mm_mean_af = $&im"
  echo "iunit_mm_sigma_af = $&isd"
  echo "iunit_mm_sigma_pct = $&ipct"
  echo "carry_mm_mean_af = $&cm"
  echo "carry_mm_sigma_af = $&csd"
  echo "carry_mm_min_af = $&cmin"
else
  echo "Error: fine_unit_mm: $&nfail checks failed or the samples do not differ"
end
.endc
.end
