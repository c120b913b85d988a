* dco: the LC DCO, a level above the leaves (never a leaf): coil pi model, dco_core,
* coarse_bank (6-bit improved switched-tuning MIM bank), ibank (fine integral bank) and pbank
* (fine proportional bank), with wire loads to the next stages.
* Ports: outp outn, b0..b5 (coarse band), t0..t62 (I thermometer, 64 LSB each),
*        ib0..ib5 (I binary 1..32 LSB), phi0..phi6, plo0..plo6, early (P bank), vdd vss,
*        ibias (50 uA nominal sourced by the bias block into dco_core's tail diode).
* Polarity: every bank line at 1 adds capacitance (lower frequency).
* The input loads of the next stages (div2_cml and cml2cmos #out, estimated ~20-40 fF a side
* each) are NOT in this subcircuit: the benches (benches/dco_tune.sp, dco_startup.sp,
* dco_bands_ac.sp) and the top level connect those stages themselves, so a Cw estimate here
* would count them twice; only the routing to them is here (Cw_outp/Cw_outn).
* Capacitance budget, differential (L = 1.0 nH): band 0 ~2.04 pF in all (3.52 GHz): the
* drawn coarse bank all off ~0.83 pF, the core's temperature-compensating capacitors ~0.45 pF
* (dco_core), core, coil, fine banks, loads and wires the rest; the coarse bank adds ~1.01 pF
* at band 63.
.subckt dco outp outn b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 ib0 ib1 ib2 ib3 ib4 ib5 phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1
+ plo2 plo3 plo4 plo5 plo6 early vdd vss ibias

* TANK AND CORE
xcoil outp outn vss coil
xcore outp outn vdd vss ibias dco_core

* COARSE BANK
* through its own tank metal (bank_metal below): the drawn bank's extraction holds no
* resistance (design review R23)
xcb cbp cbn b0 b1 b2 b3 b4 b5 vdd vss coarse_bank
xmetp outp cbp bank_metal
xmetn outn cbn bank_metal

* FINE BANKS: I, then P
xib outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 ib0 ib1
+ ib2 ib3 ib4 ib5 vdd vss ibank
xpb outp outn phi0 phi1 phi2 phi3 phi4 phi5 phi6 plo0 plo1 plo2 plo3 plo4 plo5 plo6 early
+ vdd vss pbank

* WIRE LOADS
* routing from the tank to div2_cml and cml2cmos #out: ~400 um of metal5 tank rail a side at
* 0.18 fF/um (the rule of "Wire loads in the schematics", design review R15)
Cw_outp outp vss 72f
Cw_outn outn vss 72f
.ends dco

* bank_metal: the drawn coarse bank's rails and spines, one a side (design review R23), an
* ESTIMATE (python3 -m dunestrobe.metal): the comb's pieces weighted by the square of their
* share of the tank's current (design review R33), each side fed at mid-spine (the port
* labels, where the tank's route meets the bank), uniform unit currents (all on or all off;
* up to +14% in between), skin effect left out (at most ~1.2x at 3.2 GHz); half the
* differential figure a side.  Drawn squares as 2 um met4 (the met4 + met5 spines converted at
* the tech file's sheet ratio), so the kit's model gives it its res corner and temperature;
* checked by the RC ladder of the comb in benches/bank_rails_ac.sp.
* Ports: a (the tank side), b (the bank's port).
.subckt bank_metal a b
rmet a b sky130_fd_pr__res_generic_m4 w=2 l=18.58
.ends bank_metal
