* dco_div32: behavioural DCO and divide-by-32 for the settling run (bench model, not the IP).
*
* The settling run of the loop bench closes the loop on this model, the transistor detector
* (bbpd) and the logic in d_cosim.  The model's constants are fitted at the run's corner by the
* loop bench from the DCO bench (benches/dco_tune.sp) run at the same corner and step:
*   f = 1e9 / sqrt(ua + ub*icode + ud*pcode)          [Hz; ub, ud > 0: a line at 1 adds C]
* i.e. 1/f^2 (in 1/GHz^2), the tank's capacitance, linear in the I and P codes.
* icode is read from the integral bank's lines as the bank sees them (63 thermometer lines of
* 64 LSB plus six binary lines); pcode is phi or plo as the detector's latch output early_raw
* picks them, through a first-order lag of tp, the P bank's own delay from early_raw to its
* group lines (mux2 and line drivers), which the loop bench takes from benches/pbank_delay.sp
* at the corner.  (A lag of tp delays the integrated phase by exactly tp after a few tp.)
* The phase is integrated in a 1 nF capacitor fed by a current of 1 nA per Hz/32: v(ph) is the
* divided clock's phase in cycles, exactly (trap integrates a piecewise-linear current exactly).
* The divided clock is XSPICE's square source on the same frequency: it integrates its own
* phase at every time point and sets breakpoints at its transitions, so each edge falls where
* its phase says, whatever the time step (a smooth square of v(ph) is only as sharp in time as
* the step, which then had to stay at 50 ps).  Its phase starts at 0 and a boost of its control
* over 1 to 5 ns, before the logic's reset and the first reference edge, brings it to
* v(ph) + ph0 + 1/2 (rising at whole cycles of v(ph) + ph0, its 36 ps ramp's middle included),
* so v(ph) reads the edges that the detector sees.  The edges pass a 200 ohm source resistance
* into a kit buffer, so the detector sees real CMOS edges.
*
* ports: div32 (output), t0..t62, ib0..ib5 (integral lines), phi0..phi6, plo0..plo6 (the
*        logic's P codes), early_raw (the detector's latch), vdd vss
.subckt dco_div32 div32
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ ib0 ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6
+ early_raw vdd vss
+ ua=0.09583 ub=8.3e-7 ud=1.83e-6 ph0=0 tp=500p
* the square's phase lead over v(ph) at 5 ns (cycles of div32: ph0, a half cycle, and half its
* 36 ps rise at 100 MHz, 0.0018) and the boost that gives it over the 4 ns from 1 ns (Hz of f)
.param lead={ph0+0.5018-floor(ph0+0.5018)} boost={32*lead/4n}

* integral code from the lines, each line read as its share of the supply
Bicode icode vss V = 64*(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)
+ +v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15)+v(t16)+v(t17)+v(t18)+v(t19)
+ +v(t20)+v(t21)+v(t22)+v(t23)+v(t24)+v(t25)+v(t26)+v(t27)+v(t28)+v(t29)
+ +v(t30)+v(t31)+v(t32)+v(t33)+v(t34)+v(t35)+v(t36)+v(t37)+v(t38)+v(t39)
+ +v(t40)+v(t41)+v(t42)+v(t43)+v(t44)+v(t45)+v(t46)+v(t47)+v(t48)+v(t49)
+ +v(t50)+v(t51)+v(t52)+v(t53)+v(t54)+v(t55)+v(t56)+v(t57)+v(t58)+v(t59)
+ +v(t60)+v(t61)+v(t62))/v(vdd,vss)
+ + (v(ib0)+2*v(ib1)+4*v(ib2)+8*v(ib3)+16*v(ib4)+32*v(ib5))/v(vdd,vss)
* proportional code: phi when early_raw is high, plo when low, lagged by tp
Bphi phic vss V = (v(phi0)+2*v(phi1)+4*v(phi2)+8*v(phi3)+16*v(phi4)+32*v(phi5)+64*v(phi6))/v(vdd,vss)
Bplo ploc vss V = (v(plo0)+2*v(plo1)+4*v(plo2)+8*v(plo3)+16*v(plo4)+32*v(plo5)+64*v(plo6))/v(vdd,vss)
Bsel sel vss V = v(early_raw,vss)/v(vdd,vss)
Rsel sel sell 1k
Csel sell vss {tp/1000}
Bpcode pcode vss V = v(ploc) + (v(phic)-v(ploc))*v(sell)
* DCO frequency in Hz, as a voltage (observed by the bench)
Bfreq fdco vss V = 1e9 / sqrt(ua + ub*v(icode) + ud*v(pcode))
* phase of the divided clock, in cycles: 1 nF charged by 1e-9 * f/32 amperes
* (no current at the operating point, so the phase starts at 0; ph0 offsets it)
Bph vss ph I = time > 0 ? 1e-9 * v(fdco) / 32 : 0
Cph ph vss 1n
Rph ph vss 1e15
* the divided clock: the square's frequency is its control / 32 (a line through 0 and
* 1e10 Hz); its control is f with the boost of its phase over 1 to 5 ns (a trapezoid, area
* boost x 4 ns)
Vbst bst vss pwl(0 0 1n 0 1.01n {boost} 5n {boost} 5.01n 0)
Bctl ctl vss V = v(fdco) + v(bst)
asq ctl sq sqm
.model sqm square(cntl_array=[0 1e10] freq_array=[0 3.125e8] out_low=0 out_high={vdd}
+ duty_cycle=0.5 rise_time=36p fall_time=36p)
Rsrc sq sqr 200
Cw_sqr sqr vss 2f
xbuf sqr vss vss vdd vdd div32 sky130_fd_sc_hd__buf_2
.ends dco_div32
