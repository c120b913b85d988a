* bbpd: decisions, delays and resolution of the sense-amplifier flip-flop detector.
* ref comes from a pulse source with 40 ps edges through 100 ohm into a kit buf_2; div from
* one through 100 ohm into the divider's own two drivers (spice/divider.sp, div32_drivers: the
* detector's on its route, the logic's on its route and clock pins), so the div pin sees the
* product's edge.  Three ref rising edges: A at 0.3 ns (preset: div is in the state opposite
* to the one under test, so early_raw must switch at B; ref falls at 2.3 ns and the retiming
* flop takes A's decision), B at tb = 2.3 ns + tlow (the test: div rises at tb + dt; ref
* falls at tb + 5 ns), and the logic's sampling edge at tb + 10 ns, one reference period after
* B.  ref is low tlow = 1.7 ns before B, div low: the latch's threshold depends, by a ps or
* two, on what its inputs did while ref was low (the product's 5 ns, tlow = 5n, costs ~57% more
* CPU and is no nearer the loop's own threshold: docs/wire_loads.md).
* dt = div source edge minus ref source edge (ps); dt_pin_ps is the same difference at the bbpd
* pins (VDD/2 crossings): the ref pin carries the latch's clock load and crosses later than
* div for the same source time.
* Loads: early_raw drives seven kit mux2_1 S pins (A0 = 0, A1 = 1, so X follows S) with
* their outputs on 5 fF, as in the P bank; early drives a kit dfxtp_1 D pin (the logic).
*
* Prints for the dt given: early_raw_a (preset cycle), early_raw_b, early_b (decisions at B:
* 1 = div early), clk_to_early_raw_ns (ref pin rise to early_raw at VDD/2),
* clk_to_early_ns (ref pin rise to early at VDD/2, through the ref fall), fall_to_early_ns,
* early_margin_ns (early settled to the logic's sampling edge), div_slope_mv_per_ps.
* With sweep = 1 (default) it then finds the detector's threshold dt_os_ps (bisection over
* source dt in -100..300 ps, nhalf = 15 halvings then 8 more to 0.0002 ps, on early_raw once
* decided, short runs that stop there; the first stage guided by the same search at a coarse
* step, below) and its pin value dt_os_pin_ps, and checks dt_os + {-20, -1, -0.1,
* -0.01, -0.001, +0.001, +0.01, +0.1, +1, +20} ps with full runs, the preset edge A always
* making the other decision:
* sweep_errors counts wrong decisions of early_raw (1.5 ns after B) or early (at the logic's
* edge) at |offset| >= 0.01 ps, fine_misses those at 0.001 ps; each point's clk_to_early_raw
* delay is echoed (it grows as |offset| shrinks: the latch's regeneration).
* With sweep = 2, the threshold only: the first stage's nhalf halvings (11: a 0.2 ps bracket),
* dt_os_ps, dt_os_pin_ps and dt_os_step_ps; no fine stage, no sweep (the loop bench's short
* run beside the transistor run's thresholds).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bbpd.sp
.include ../spice/divider.sp

.param dt=-1
* ddt: a fine offset added to dt (ps), used by the threshold search (small numbers keep the
* control section's 6-digit substitution exact enough)
.param ddt=0
.param sweep=1
.param nhalf=15
* tmaxb: the fixed maximum step of every run (2 ps; the loop bench's threshold-only run takes the
* transistor run's own step)
.param tmaxb=2p
* tmaxg, nguide, gmargin: the guide of stage 1 (sweep = 1, below)
.param tmaxg=25p
.param nguide=12
.param gmargin=0.25
.param tedge=40p
* tlow: how long ref is low before B (the product's 100 MHz reference at 50% duty: 5 ns); B at
* tb = 2.3 ns + tlow
.param tlow=1.7n
.param tb={2.3n+tlow}
* div's level at the preset edge A: high when dt lies past dtpre (then B should give 0), low
* otherwise.  dtpre is a rough threshold for the single run (the source-edge threshold, the
* divider driver's delay included, lies ~150 ps after ref's source edge at tt); the sweep sets
* it to the threshold it found.
.param dtpre=150
.param hA={vdd*((dt+ddt)>dtpre)}
.param dts={(dt+ddt)*1e-12}

vdd vdd 0 {vdd}
* dt readable by the control section
vpdt pdt 0 {dt}
* ---- ref: edges A, fall, B, fall, the logic's sampling edge ----
vrs rs 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd} 2.3n {vdd} {2.3n+tedge} 0 {tb} 0 {tb+tedge} {vdd} {tb+5n} {vdd} {tb+5n+tedge} 0 {tb+10n} 0 {tb+10n+tedge} {vdd})
rrs rs rsi 100
xbr rsi 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
* ---- div: preset level, then the edge under test at 7.3 ns + dt ----
vds ds 0 pwl(0 {hA} 2.3n {hA} {2.3n+tedge} 0 {tb+dts} 0 {tb+dts+tedge} {vdd} {tb+5n+dts} {vdd} {tb+5n+dts+tedge} 0)
rds ds dsi 100
* the divider's own two drivers and their routes (spice/divider.sp, div32_drivers), their
* input where the last TSPC stage's q would be; the logic's branch loaded by the band search's
* 37 flops' CLK pins (rtl/band_search.sv bin_q, gray_q: 26; rtl/ref_watchdog.sv's div32 domain:
* 11; dfrtp_1, 1.788 fF each in the kit's Liberty sky130_fd_sc_hd__tt_025C_1v80.lib)
xdrv dsi div div_lg vdd 0 div32_drivers
Cpin_div_lg div_lg 0 66.2f
* the top level's ref route at the detector's pin, length x the rule of docs/wire_loads.md:
* spice/dunestrobe.sp's 50 fF (~200 um x 0.25 fF/um) on the top's clkbuf_4, here on a buf_2 of
* about half its drive, so half of it (25 fF) gives the top's edge rate (50 fF on the buf_2
* moved the detector's threshold past this bench's +-200 ps search)
Cw_ref ref 0 25f
* ---- the detector ----
xdut ref div early_raw early vdd 0 bbpd
* ---- loads: seven mux2 S pins (the P bank's), the logic's flop ----
xm0 0 vdd early_raw 0 0 vdd vdd m0 sky130_fd_sc_hd__mux2_1
xm1 0 vdd early_raw 0 0 vdd vdd m1 sky130_fd_sc_hd__mux2_1
xm2 0 vdd early_raw 0 0 vdd vdd m2 sky130_fd_sc_hd__mux2_1
xm3 0 vdd early_raw 0 0 vdd vdd m3 sky130_fd_sc_hd__mux2_1
xm4 0 vdd early_raw 0 0 vdd vdd m4 sky130_fd_sc_hd__mux2_1
xm5 0 vdd early_raw 0 0 vdd vdd m5 sky130_fd_sc_hd__mux2_1
xm6 0 vdd early_raw 0 0 vdd vdd m6 sky130_fd_sc_hd__mux2_1
cm0 m0 0 5f
cm1 m1 0 5f
cm2 m2 0 5f
cm3 m3 0 5f
cm4 m4 0 5f
cm5 m5 0 5f
cm6 m6 0 5f
xlog ref early 0 0 vdd vdd qlog sky130_fd_sc_hd__dfxtp_1
vpsw psw 0 {sweep}
vpnh pnh 0 {nhalf}
vptm ptm 0 {tmaxb}
vptb ptb 0 {tb}
vptg ptg 0 {tmaxg}
vpng png 0 {nguide}
vpgm pgm 0 {gmargin}

* what the control section reads, alone: saving every node (~400 with the models' body nodes)
* cost ~10% of the CPU; the latch's outputs on/op end the short runs (below)
.save v(vdd) v(pdt) v(psw) v(pnh) v(ptm) v(ptb) v(ptg) v(png) v(pgm) v(ref) v(div) v(early_raw) v(early)
+ v(xdut.on) v(xdut.op)
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=trap klu
.tran 0.5p {tb+10.05n} 0 {tmaxb}

.control
* ---------------------------------------------------------------- one run at the given dt
run
let vh = 0.5*v(vdd)[0]
let dtp = v(pdt)[0]
let swp = v(psw)[0]
let nh = v(pnh)[0]
set swpv = "$&swp"
let tmb = v(ptm)[0]
set tmv = "$&tmb"
set nhv = "$&nh"
let x = v(ptg)[0]
set tmgv = "$&x"
let x = v(png)[0]
set ngv = "$&x"
let x = v(pgm)[0]
set gmv = "$&x"
* B's time and the times read from it, as shell variables (seen from every run's plot)
let tbx = v(ptb)[0]
let x = tbx + 1.5n
set tread = "$&x"
let x = tbx + 1.6n
set tshort = "$&x"
let x = tbx + 9.95n
set tlog = "$&x"
set tbv = "$&tbx"
let x = tbx - 0.5n
set tfrom = "$&x"
let x = tbx + 10n
set tlogic = "$&x"
* a short run ends once its decision is made and early_raw shows it (stop when, below): the
* latch's output that fell below 10% of vdd after B and early_raw past 90% (it switched) or 10%
* (it held the preset's other decision); the SR latch then holds early_raw to the ref fall, so
* the value read there is the one read 1.5 ns after B (tread) in a run to tshort
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
set vlov = "$&vlo"
set vhiv = "$&vhi"
let nerr = 0
* decisions
let era = -1
let erb = -1
let eb = -1
meas tran era find v(early_raw) at=2n
meas tran erb find v(early_raw) at=$tread
meas tran eb find v(early) at=$tlog
let early_raw_a = era gt vh
let early_raw_b = erb gt vh
let early_b = eb gt vh
* pin crossings and delays
let trp = -1
let tdp = -1
let tfp = -1
let ter = -1
let te = -1
meas tran trp when v(ref)=$&vh rise=2
meas tran tfp when v(ref)=$&vh fall=2
meas tran tdp when v(div)=$&vh rise=1
meas tran ter when v(early_raw)=$&vh cross=1 td=$tfrom
meas tran te when v(early)=$&vh cross=1 td=$tfrom
if (trp lt 0) or (tfp lt 0) or (tdp lt 0) or (ter lt 0) or (te lt 0)
  echo "Error: a crossing of ref, div, early_raw or early was not found"
end
let dt_pin_ps = (tdp - trp)*1e12
let clk_to_early_raw_ns = (ter - trp)*1e9
let clk_to_early_ns = (te - trp)*1e9
let fall_to_early_ns = (te - tfp)*1e9
let early_margin_ns = $tlogic - te
let early_margin_ns = early_margin_ns*1e9
* div's slope at the pin (V/ps) around VDD/2, for the noise estimate
let t1 = -1
let t2 = -1
let v40 = 0.4*v(vdd)[0]
let v60 = 0.6*v(vdd)[0]
meas tran t1 when v(div)=$&v40 rise=1
meas tran t2 when v(div)=$&v60 rise=1
let div_slope_mv_per_ps = (v60 - v40)/(t2 - t1)*1e-9
let div_edge_ps = (t2 - t1)/0.2*0.6*1e12
print dtp dt_pin_ps early_raw_a early_raw_b early_b clk_to_early_raw_ns clk_to_early_ns fall_to_early_ns early_margin_ns div_slope_mv_per_ps div_edge_ps
if (early_raw_b ne early_b) or (early_raw_a eq early_raw_b)
  echo "bbpd: early_raw and early disagree, or early_raw did not switch"
  let nerr = nerr + 1
end
* sign check against the pins' difference where it is clearly outside the detector's own
* static offset (dt_os_pin_ps below, a few ps)
if (dt_pin_ps lt -5) and (early_b ne 1)
  let nerr = nerr + 1
end
if (dt_pin_ps gt 5) and (early_b ne 0)
  let nerr = nerr + 1
end
let given_dt_errors = nerr
print given_dt_errors
* ---------------------------------------------------------------- threshold and sweep
* Loop state lives in shell variables: each run opens a new plot, and vectors made with let
* in an earlier plot are not seen from the new one.
if swp gt 0.5
  * guide (sweep = 1): stage 1's bisection at a coarse step (tmaxg, 25 ps), nguide halvings
  * (12: a 0.1 ps bracket); at 25 ps the threshold lies ~0.04 ps from the 2 ps runs' (tt: 145.84
  * against 145.80), so stage 1 runs only the halvings whose mid lies within gmargin (0.25 ps) of
  * the guide's middle and takes the side of the others from it.  A side taken wrongly leaves
  * stage 1's last lo or hi at a halving that was not run (every later run falls on one side of
  * it): stage 1 then runs again in full, so its bracket is always that of runs at tmaxb
  set gon = 0
  set glo = -100
  set ghi = 300
  if $swpv lt 1.5
    set gon = 1
    repeat $ngv
      let mid = ($glo + $ghi)/2
      set midv = "$&mid"
      alterparam dt = $midv
      alterparam ddt = 0
      reset
      delete all
      stop when time > $tbv when v(xdut.on) < $vlov when v(early_raw) > $vhiv
      stop when time > $tbv when v(xdut.op) < $vlov when v(early_raw) < $vlov
      tran 0.5p $tshort 0 $tmgv
      let ne = length(time) - 1
      if v(early_raw)[ne] gt 0.5*v(vdd)
        set glo = "$midv"
      else
        set ghi = "$midv"
      end
    end
  end
  let x = ($glo + $ghi)/2 - $gmv
  set glim1 = "$&x"
  let x = ($glo + $ghi)/2 + $gmv
  set glim2 = "$&x"
  * stage 1: bisection on dt over -100..300 ps, nhalf halvings (15: to 0.012 ps), short runs
  set again = 1
  repeat 2
  if $again gt 0.5
  set lo = -100
  set hi = 300
  set loskip = 0
  set hiskip = 0
  repeat $nhv
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    set side = -1
    if $gon gt 0.5
      if mid lt $glim1
        set side = 1
      end
      if mid gt $glim2
        set side = 0
      end
    end
    if $side lt 0
      alterparam dt = $midv
      alterparam ddt = 0
      reset
      delete all
      stop when time > $tbv when v(xdut.on) < $vlov when v(early_raw) > $vhiv
      stop when time > $tbv when v(xdut.op) < $vlov when v(early_raw) < $vlov
      tran 0.5p $tshort 0 $tmv
      * early_raw at the run's end: where the stop found the decision, else at tshort
      let ne = length(time) - 1
      let eb = v(early_raw)[ne]
      if time[ne] lt $tbv
        echo "Error: no early_raw value in the bisection"
      end
      if eb gt 0.5*v(vdd)
        set lo = "$midv"
        set loskip = 0
      else
        set hi = "$midv"
        set hiskip = 0
      end
    else
      if $side gt 0.5
        set lo = "$midv"
        set loskip = 1
      else
        set hi = "$midv"
        set hiskip = 1
      end
    end
  end
  set again = 0
  if ($loskip gt 0.5) or ($hiskip gt 0.5)
    echo "bbpd: a side taken from the guide was wrong; stage 1 runs again in full"
    set gon = 0
    set again = 1
  end
  end
  end
  if ($lo eq -100) or ($hi eq 300)
    echo "Error: bbpd: the threshold lies outside the search's -100..300 ps"
  end
  * stage 2: dt held at lo, bisection on ddt over 0..(hi - lo), 8 halvings more (sweep = 1)
  let span = $hi - $lo
  set flo = 0
  set fhi = "$&span"
  if $swpv lt 1.5
  repeat 8
    let mid = ($flo + $fhi)/2
    set midv = "$&mid"
    alterparam dt = $lo
    alterparam ddt = $midv
    reset
    delete all
    stop when time > $tbv when v(xdut.on) < $vlov when v(early_raw) > $vhiv
    stop when time > $tbv when v(xdut.op) < $vlov when v(early_raw) < $vlov
    tran 0.5p $tshort 0 $tmv
    * early_raw at the run's end: where the stop found the decision, else at tshort
    let ne = length(time) - 1
    let eb = v(early_raw)[ne]
    if time[ne] lt $tbv
      echo "Error: no early_raw value in the bisection"
    end
    if eb gt 0.5*v(vdd)
      set flo = "$midv"
    else
      set fhi = "$midv"
    end
  end
  end
  let fos = ($flo + $fhi)/2
  set fosv = "$&fos"
  let pre = $lo + $fosv
  set prev = "$&pre"
  * the threshold as a difference at the pins
  alterparam dt = $lo
  alterparam ddt = $fosv
  reset
  delete all
  stop when time > $tbv when v(xdut.on) < $vlov when v(early_raw) > $vhiv
  stop when time > $tbv when v(xdut.op) < $vlov when v(early_raw) < $vlov
  tran 0.5p $tshort 0 $tmv
  delete all
  let vh = 0.5*v(vdd)[0]
  let trp = -1
  let tdp = -1
  meas tran trp when v(ref)=$&vh rise=2
  meas tran tdp when v(div)=$&vh rise=1
  let dt_os_pin_ps = (tdp - trp)*1e12
  let dt_os_ps = $lo + $fosv
  let dt_os_step_ps = $fhi - $flo
  print dt_os_ps dt_os_pin_ps dt_os_step_ps
  echo "threshold: dt = $lo + $fosv ps (source), search step $fhi - $flo"
  if (trp lt 0) or (tdp lt 0)
    echo "Error: bbpd: the threshold's pin crossings were not found"
  end
  * the sweep around the threshold, full runs to the logic's edge (sweep = 1)
  set nerrs = 0
  set nfine = 0
  if $swpv lt 1.5
  foreach off -20 -1 -0.1 -0.01 -0.001 0.001 0.01 0.1 1 20
    let dx = $fosv + $off
    set dxv = "$&dx"
    alterparam dt = $lo
    alterparam ddt = $dxv
    alterparam dtpre = $prev
    reset
    run
    let vh = 0.5*v(vdd)[0]
    let erb = -1
    let eb = -1
    let trp = -1
    meas tran erb find v(early_raw) at=$tread
    meas tran eb find v(early) at=$tlog
    meas tran trp when v(ref)=$&vh rise=2
    let want = $off lt 0
    let got_r = erb gt vh
    let got = eb gt vh
    let ok = (got_r eq want) and (got eq want) and (trp gt 0)
    let dly = -1
    if ok
      * the preset made the other decision, so early_raw switched: its delay
      let ter = -1
      meas tran ter when v(early_raw)=$&vh cross=1 td=$tfrom
      let dly = (ter - trp)*1e9
    else
      let a = abs($off)
      if a gt 0.005
        let ne = $nerrs + 1
        set nerrs = "$&ne"
      else
        let ne = $nfine + 1
        set nfine = "$&ne"
      end
    end
    echo "sweep: offset $off ps  early_raw $&got_r  early $&got  clk_to_early_raw_ns $&dly"
  end
  end
  * sweep_errors: wrong decisions at |offset| >= 0.01 ps (the required points and 0.01);
  * fine_misses: wrong ones at 0.001 ps, where the last decision's memory (3.4 fs at tt, 27 fs
  * at ss, -40 C: design review R42) and the
  * search step decide
  if $swpv lt 1.5
    let sweep_errors = $nerrs
    let fine_misses = $nfine
    print sweep_errors fine_misses
  end
end
.endc
.end
