* bank_rails_ac: effective series resistance of the drawn coarse bank's tank metal at 3.2 GHz,
* by an RC ladder of its two combs (.ac), against the DCO's lumped resistor (spice/dco.sp,
* bank_metal, one a side).
* Ladder (layout/coarse_bank.py's geometry, the kit's metal models): each side's spine (met4
* and met5 in parallel, 4 um) fed at mid-spine (the port labels), its rails (2 um met4) off
* the spine's inner edge, each unit's tap 20 um from the next, each unit a 1 um met4 strap to a
* bench capacitor of the bank's all-on differential capacitance over 63 (a lossless C: only
* the metal loses) and the other side's strap.  Rail i is at y = 37 i: outn's rails 0, 2, 4, 6,
* 8 (rail 4 at its port), outp's 1, 3, 5, 7 (its port midway between rails 3 and 5); row r's
* units hang between rails r and r + 1, row 0 has seven.
* Lumped copy: bank_metal, the bank's whole C, bank_metal.  Z = V / I of a 1 A AC current at
* 3.2 GHz between the ports; Re(Z) is the series resistance.
* Controls with a known answer: one met4 segment (w 2, l 20) with the same C reads in .ac the
* resistance that an .op reads through it (ctl_r_ac_ohm = ctl_r_op_ohm); an .op through one
* bank_metal prints the value the DCO's instance takes at the corner (r_metal_op_ohm).
* Prints r_ladder_ohm, r_lumped_ohm, ladder_over_lumped, c_ladder_ff, ctl_r_ac_ohm,
* ctl_r_op_ohm, r_metal_op_ohm.
* Doesn't run: skin effect and the current's crowding (the kit's models are DC resistors),
* the units' own loss (the bank bench's Q), band-dependent unit currents.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dco.sp

* geometry (um): the first piece of an outn / outp rail, the tap pitch, a strap's free length
.param l0n=9.595 l0p=16.405 pitch=20 lstrap=6.795
.param cu={1840.6f/63}

.subckt rail s t0 t1 t2 t3 t4 t5 t6 t7 params: l0=10 pitch=20
r0 s t0 sky130_fd_pr__res_generic_m4 w=2 l={l0}
r1 t0 t1 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
r2 t1 t2 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
r3 t2 t3 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
r4 t3 t4 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
r5 t4 t5 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
r6 t5 t6 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
r7 t6 t7 sky130_fd_pr__res_generic_m4 w=2 l={pitch}
.ends rail
.subckt spine a b params: l=74
r4 a b sky130_fd_pr__res_generic_m4 w=4 l={l}
r5 a b sky130_fd_pr__res_generic_m5 w=4 l={l}
.ends spine
.subckt unit n p params: c=30f ls=6.8
rn n a sky130_fd_pr__res_generic_m4 w=1 l={ls}
cu a b {c}
rp b p sky130_fd_pr__res_generic_m4 w=1 l={ls}
.ends unit
.subckt row n0 n1 n2 n3 n4 n5 n6 n7 p0 p1 p2 p3 p4 p5 p6 p7 params: c=30f ls=6.8 units=8
xu0 n0 p0 unit c={c} ls={ls}
xu1 n1 p1 unit c={c} ls={ls}
xu2 n2 p2 unit c={c} ls={ls}
xu3 n3 p3 unit c={c} ls={ls}
xu4 n4 p4 unit c={c} ls={ls}
xu5 n5 p5 unit c={c} ls={ls}
xu6 n6 p6 unit c={c} ls={ls}
xu7 n7 p7 unit c={{units > 7.5 ? c : 1e-30}} ls={ls}
.ends row

* ---- the ladder: outn (port pn = rail 4's join) ----
xsn2 pn n2 spine l=74
xsn0 n2 n0 spine l=74
xsn6 pn n6 spine l=74
xsn8 n6 n8 spine l=74
xrn0 n0 n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 rail l0={l0n} pitch={pitch}
xrn2 n2 n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6 n2_7 rail l0={l0n} pitch={pitch}
xrn4 pn n4_0 n4_1 n4_2 n4_3 n4_4 n4_5 n4_6 n4_7 rail l0={l0n} pitch={pitch}
xrn6 n6 n6_0 n6_1 n6_2 n6_3 n6_4 n6_5 n6_6 n6_7 rail l0={l0n} pitch={pitch}
xrn8 n8 n8_0 n8_1 n8_2 n8_3 n8_4 n8_5 n8_6 n8_7 rail l0={l0n} pitch={pitch}
* outp (port pp midway between rails 3 and 5); its rails run from the right: slot 7 first
xsp5 pp p5 spine l=37
xsp7 p5 p7 spine l=74
xsp3 pp p3 spine l=37
xsp1 p3 p1 spine l=74
xrp1 p1 p1_7 p1_6 p1_5 p1_4 p1_3 p1_2 p1_1 p1_0 rail l0={l0p} pitch={pitch}
xrp3 p3 p3_7 p3_6 p3_5 p3_4 p3_3 p3_2 p3_1 p3_0 rail l0={l0p} pitch={pitch}
xrp5 p5 p5_7 p5_6 p5_5 p5_4 p5_3 p5_2 p5_1 p5_0 rail l0={l0p} pitch={pitch}
xrp7 p7 p7_7 p7_6 p7_5 p7_4 p7_3 p7_2 p7_1 p7_0 rail l0={l0p} pitch={pitch}
* the rows (row 0: seven units; its eighth slot's capacitor is 1e-30 F)
xw0 n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 row c={cu} ls={lstrap} units=7
xw1 n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6 n2_7 p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 row c={cu} ls={lstrap}
xw2 n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6 n2_7 p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7 row c={cu} ls={lstrap}
xw3 n4_0 n4_1 n4_2 n4_3 n4_4 n4_5 n4_6 n4_7 p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7 row c={cu} ls={lstrap}
xw4 n4_0 n4_1 n4_2 n4_3 n4_4 n4_5 n4_6 n4_7 p5_0 p5_1 p5_2 p5_3 p5_4 p5_5 p5_6 p5_7 row c={cu} ls={lstrap}
xw5 n6_0 n6_1 n6_2 n6_3 n6_4 n6_5 n6_6 n6_7 p5_0 p5_1 p5_2 p5_3 p5_4 p5_5 p5_6 p5_7 row c={cu} ls={lstrap}
xw6 n6_0 n6_1 n6_2 n6_3 n6_4 n6_5 n6_6 n6_7 p7_0 p7_1 p7_2 p7_3 p7_4 p7_5 p7_6 p7_7 row c={cu} ls={lstrap}
xw7 n8_0 n8_1 n8_2 n8_3 n8_4 n8_5 n8_6 n8_7 p7_0 p7_1 p7_2 p7_3 p7_4 p7_5 p7_6 p7_7 row c={cu} ls={lstrap}
il pp pn dc 0 ac 1
rln pn 0 1g
rlp pp 0 1g

* ---- lumped: the DCO's resistor a side and the whole C ----
xmn mn mcn bank_metal
cm mcn mcp {63*cu}
xmp mp mcp bank_metal
im mp mn dc 0 ac 1
rmn mn 0 1g
rmp mp 0 1g

* ---- controls: one segment in .ac and in .op; the DCO's resistor in .op ----
rk kn kc sky130_fd_pr__res_generic_m4 w=2 l=20
ck kc kp {63*cu}
ik kp kn dc 0 ac 1
rkn kn 0 1g
rkp kp 0 1g
rko ko 0 sky130_fd_pr__res_generic_m4 w=2 l=20
iko 0 ko dc 1m
xmo mo 0 bank_metal
imo 0 mo dc 1m

.control
op
let ctl_r_op_ohm = v(ko)/1e-3
let r_metal_op_ohm = v(mo)/1e-3
ac lin 1 3.2e9 3.2e9
let zl = v(pn) - v(pp)
let zm = v(mn) - v(mp)
let zk = v(kn) - v(kp)
let r_ladder_ohm = real(zl)
let r_lumped_ohm = real(zm)
let ctl_r_ac_ohm = real(zk)
let c_ladder_ff = real(-1/(2*pi*3.2e9*imag(zl))*1e15)
if (r_ladder_ohm > 0) & (r_lumped_ohm > 0) & (ctl_r_ac_ohm > 0) & (op1.ctl_r_op_ohm > 0)
  let ladder_over_lumped = r_ladder_ohm/r_lumped_ohm
  let ctl_r_op_ohm = op1.ctl_r_op_ohm
  let r_metal_op_ohm = op1.r_metal_op_ohm
  echo "r_ladder_ohm = $&r_ladder_ohm"
  echo "r_lumped_ohm = $&r_lumped_ohm"
  echo "ladder_over_lumped = $&ladder_over_lumped"
  echo "c_ladder_ff = $&c_ladder_ff"
  echo "ctl_r_ac_ohm = $&ctl_r_ac_ohm"
  echo "ctl_r_op_ohm = $&ctl_r_op_ohm"
  echo "r_metal_op_ohm = $&r_metal_op_ohm"
else
  echo "Error: bank_rails_ac: no valid impedance"
end
.endc
.end
