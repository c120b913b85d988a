* bank_ratio: the whole coarse bank (spice/coarse_bank.sp) alone at 3.2 GHz: differential
* capacitance with every bit on over every bit off (row on_off_ratio, >= 2.0 at every corner),
* and the bank's Q in both states.
* Runs: one AC point at 3.2 GHz on two copies of the bank, one with b0..b5 = vdd (all 63
* units on) and one with b0..b5 = 0 (all off), bit lines DC through 1 kohm; each copy driven
* differentially by 0.5 V a side (180 degrees apart) through 50 ohm a side at a 0.9 V common
* mode (the tank's); Y = I/V at the bank's ports, C = Im(Y)/w, Q = Im(Y)/Re(Y).
* Control with a known answer: a bench capacitor of 500 fF (not part of the IP) measured by
* the same formula reads ctl_c_ff = 500.
* With the tank metal: the DCO puts the bank behind one res_generic_m4 a side (spice/dco.sp,
* bank_metal; the extraction holds no resistance); the same instance here, read by an .op
* (r_metal_ohm, one side), adds twice its R to the bank's series R: q_on_metal, q_off_metal.
* Prints on_off_ratio, c_on_ff, c_off_ff, q_on, q_off, ctl_c_ff, r_metal_ohm, q_on_metal,
* q_off_metal.
* Doesn't run: large signal (the DCO's benches see it), mismatch.
* Figures (2026-12-22, schematic, by hand with python3 -m dunestrobe.spice; ctl_c_ff 500 at
* each):   on_off_ratio   c_on fF   c_off fF   q_on   q_off
*   tt       2.377        1681.4     707.4     47.4   118.8
*   ss       2.546        1940.0     762.1     25.9   128.7   (ss/1.71 V/125 C: q_on < 40)
*   ff       2.211        1443.5     652.8     81.3   109.3
* After the wire-load rule (R15: the tank rails across the bank 20 -> 54 fF a side, +17 fF
* differential in both states; signoff run of signoff/coarse_bank.toml, 2026-12-22):
*   tt       2.345        1698.4     724.4     47.8   121.7
*   ss       2.512        1956.9     779.1     26.1   131.5
*   ff       2.181        1460.5     669.8     82.1   112.1
* The drawn bank (signoff run of signoff/coarse_bank.toml, 2026-12-22, on Magic's extraction;
* signoff gives that netlist in this deck's include's place):
*   W 90:    tt 1.770  ff 1.674  ss 1.866   (under 2.0)
*   W 50:    tt 2.220  (1840.6 / 829.2 fF, q 26.4 / 84.9)
*            ss 2.357  (2081.1 / 883.0, q_on 13.9)   ff 2.073  (1606.0 / 774.9, q_on 47.1)
* (The bank before R19's fix, one feed set a bit, read 2.437 at tt with q_off 578: the missing
* feeds loaded the tank 5 times too little when off.)
* CPU: 1.4 s (user+sys) at tt on the schematic, most of it the kit's load; ~4 s a corner on
* the extraction (signoff sim, 2026-12-22).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coarse_bank.sp

vdd vdd 0 {vdd}
* bit lines: all on (vdd) for xon, all off (0) for xoff, each through 1 kohm
rb0on vdd bon0 1k
rb1on vdd bon1 1k
rb2on vdd bon2 1k
rb3on vdd bon3 1k
rb4on vdd bon4 1k
rb5on vdd bon5 1k
rb0off 0 boff0 1k
rb1off 0 boff1 1k
rb2off 0 boff2 1k
rb3off 0 boff3 1k
rb4off 0 boff4 1k
rb5off 0 boff5 1k
* all-on bank
vonp sonp 0 dc 0.9 ac 0.5
vonn sonn 0 dc 0.9 ac 0.5 180
ronp sonp onp 50
ronn sonn onn 50
xon onp onn bon0 bon1 bon2 bon3 bon4 bon5 vdd 0 coarse_bank
* all-off bank
voffp soffp 0 dc 0.9 ac 0.5
voffn soffn 0 dc 0.9 ac 0.5 180
roffp soffp offp 50
roffn soffn offn 50
xoff offp offn boff0 boff1 boff2 boff3 boff4 boff5 vdd 0 coarse_bank
* control: a bench capacitor of 500 fF between the two ports, same drive
vcp scp 0 dc 0.9 ac 0.5
vcn scn 0 dc 0.9 ac 0.5 180
rcp scp cp 50
rcn scn cn 50
cctl cp cn 500f
* the DCO's tank metal, one side (spice/dco.sp, bank_metal), 1 mA through it
rmet mo 0 sky130_fd_pr__res_generic_m4 w=2 l=18.58
imet 0 mo dc 1m

.control
op
let r_metal_ohm = v(mo)/1e-3
ac lin 1 3.2e9 3.2e9
let w0 = 2*pi*3.2e9
let yon = (v(sonp)-v(onp))/50/(v(onp)-v(onn))
let yoff = (v(soffp)-v(offp))/50/(v(offp)-v(offn))
let yctl = (v(scp)-v(cp))/50/(v(cp)-v(cn))
let c_on_ff = real(imag(yon)/w0*1e15)
let c_off_ff = real(imag(yoff)/w0*1e15)
let ctl_c_ff = real(imag(yctl)/w0*1e15)
let q_on = real(imag(yon)/real(yon))
let q_off = real(imag(yoff)/real(yoff))
if (c_on_ff > 0) & (c_off_ff > 0)
  let on_off_ratio = c_on_ff/c_off_ff
  echo "on_off_ratio = $&on_off_ratio"
  echo "c_on_ff = $&c_on_ff"
  echo "c_off_ff = $&c_off_ff"
  echo "q_on = $&q_on"
  echo "q_off = $&q_off"
  echo "ctl_c_ff = $&ctl_c_ff"
  let r_metal_ohm = op1.r_metal_ohm
  let zon = 1/yon
  let zoff = 1/yoff
  let q_on_metal = real(-imag(zon)/(real(zon) + 2*r_metal_ohm))
  let q_off_metal = real(-imag(zoff)/(real(zoff) + 2*r_metal_ohm))
  if r_metal_ohm > 0
    echo "r_metal_ohm = $&r_metal_ohm"
    echo "q_on_metal = $&q_on_metal"
    echo "q_off_metal = $&q_off_metal"
  else
    echo "Error: bank_ratio: the tank metal's resistance not read"
  end
else
  echo "Error: bank_ratio: no valid admittance"
end
.endc
.end
