* fine_length_cv: inverted-minus-depleted capacitance step of ONE plain nfet_01v8 MOS capacitor
* (W 0.42 um, gate on the tank node, drain+source on a line at 0 or at vdd, body vss) against
* channel length: the basis of the fine banks' sizing (the P unit's 0.15/0.185/0.19 um and the
* I bank's 0.50 + dL lengths; its lengths 0.535 and 1.175 um are the I bank's before its
* LSB went to 6/7 of a 35 nm difference, design review R38: spice/ibank.sp).  Drive: 3.2 GHz, 0.5 V a
* side (1 V peak differential) around vcm = 0.9 V through 1 ohm; C = fundamental of the
* current in quadrature, a side.
* Figures: step_L<nm> (aF a side), slope_long (aF/nm over 0.50-1.62 um), and the slope
* over 0.50-0.535 um (a 35 nm difference) against it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param fr=3.2e9 vcm=0.9 a=0.5
.param t0=0.9375n t1=3.125n
vdd vdd 0 {vdd}
* line levels from DC sources through 1 ohm: one device a side on a line does not cancel its
* channel current there, and a kit buffer's output resistance bounced the shared lines (a
* first version read 48 aF for the 0.15 um device at tt, against 234 aF here)
rhi vdd hi 1
rlo lo 0 1
vs s 0 sin({vcm} {a} {fr} 0 0 0)
rs s g 1

vm_on150 g g_on150 0
x_on150 lo g_on150 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on150 q_on150 0 v=i(vm_on150)*cos(2*pi*fr*time)
vm_off150 g g_off150 0
x_off150 hi g_off150 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off150 q_off150 0 v=i(vm_off150)*cos(2*pi*fr*time)
vm_on170 g g_on170 0
x_on170 lo g_on170 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on170 q_on170 0 v=i(vm_on170)*cos(2*pi*fr*time)
vm_off170 g g_off170 0
x_off170 hi g_off170 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off170 q_off170 0 v=i(vm_off170)*cos(2*pi*fr*time)
vm_on185 g g_on185 0
x_on185 lo g_on185 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.185 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on185 q_on185 0 v=i(vm_on185)*cos(2*pi*fr*time)
vm_off185 g g_off185 0
x_off185 hi g_off185 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.185 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off185 q_off185 0 v=i(vm_off185)*cos(2*pi*fr*time)
vm_on190 g g_on190 0
x_on190 lo g_on190 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on190 q_on190 0 v=i(vm_on190)*cos(2*pi*fr*time)
vm_off190 g g_off190 0
x_off190 hi g_off190 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off190 q_off190 0 v=i(vm_off190)*cos(2*pi*fr*time)
vm_on500 g g_on500 0
x_on500 lo g_on500 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on500 q_on500 0 v=i(vm_on500)*cos(2*pi*fr*time)
vm_off500 g g_off500 0
x_off500 hi g_off500 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off500 q_off500 0 v=i(vm_off500)*cos(2*pi*fr*time)
vm_on535 g g_on535 0
x_on535 lo g_on535 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on535 q_on535 0 v=i(vm_on535)*cos(2*pi*fr*time)
vm_off535 g g_off535 0
x_off535 hi g_off535 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off535 q_off535 0 v=i(vm_off535)*cos(2*pi*fr*time)
vm_on570 g g_on570 0
x_on570 lo g_on570 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.57 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on570 q_on570 0 v=i(vm_on570)*cos(2*pi*fr*time)
vm_off570 g g_off570 0
x_off570 hi g_off570 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.57 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off570 q_off570 0 v=i(vm_off570)*cos(2*pi*fr*time)
vm_on640 g g_on640 0
x_on640 lo g_on640 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on640 q_on640 0 v=i(vm_on640)*cos(2*pi*fr*time)
vm_off640 g g_off640 0
x_off640 hi g_off640 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off640 q_off640 0 v=i(vm_off640)*cos(2*pi*fr*time)
vm_on780 g g_on780 0
x_on780 lo g_on780 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.78 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on780 q_on780 0 v=i(vm_on780)*cos(2*pi*fr*time)
vm_off780 g g_off780 0
x_off780 hi g_off780 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.78 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off780 q_off780 0 v=i(vm_off780)*cos(2*pi*fr*time)
vm_on1060 g g_on1060 0
x_on1060 lo g_on1060 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.06 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on1060 q_on1060 0 v=i(vm_on1060)*cos(2*pi*fr*time)
vm_off1060 g g_off1060 0
x_off1060 hi g_off1060 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.06 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off1060 q_off1060 0 v=i(vm_off1060)*cos(2*pi*fr*time)
vm_on1175 g g_on1175 0
x_on1175 lo g_on1175 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.175 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on1175 q_on1175 0 v=i(vm_on1175)*cos(2*pi*fr*time)
vm_off1175 g g_off1175 0
x_off1175 hi g_off1175 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.175 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off1175 q_off1175 0 v=i(vm_off1175)*cos(2*pi*fr*time)
vm_on1620 g g_on1620 0
x_on1620 lo g_on1620 lo 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.62 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_on1620 q_on1620 0 v=i(vm_on1620)*cos(2*pi*fr*time)
vm_off1620 g g_off1620 0
x_off1620 hi g_off1620 hi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.62 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
bq_off1620 q_off1620 0 v=i(vm_off1620)*cos(2*pi*fr*time)

.tran 0.5p 3.125n 0 0.78125p
.meas tran qon150 integ v(q_on150) from={t0} to={t1}
.meas tran qoff150 integ v(q_off150) from={t0} to={t1}
.meas tran step_L150 param='2*(qon150-qoff150)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon170 integ v(q_on170) from={t0} to={t1}
.meas tran qoff170 integ v(q_off170) from={t0} to={t1}
.meas tran step_L170 param='2*(qon170-qoff170)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon185 integ v(q_on185) from={t0} to={t1}
.meas tran qoff185 integ v(q_off185) from={t0} to={t1}
.meas tran step_L185 param='2*(qon185-qoff185)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon190 integ v(q_on190) from={t0} to={t1}
.meas tran qoff190 integ v(q_off190) from={t0} to={t1}
.meas tran step_L190 param='2*(qon190-qoff190)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon500 integ v(q_on500) from={t0} to={t1}
.meas tran qoff500 integ v(q_off500) from={t0} to={t1}
.meas tran step_L500 param='2*(qon500-qoff500)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon535 integ v(q_on535) from={t0} to={t1}
.meas tran qoff535 integ v(q_off535) from={t0} to={t1}
.meas tran step_L535 param='2*(qon535-qoff535)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon570 integ v(q_on570) from={t0} to={t1}
.meas tran qoff570 integ v(q_off570) from={t0} to={t1}
.meas tran step_L570 param='2*(qon570-qoff570)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon640 integ v(q_on640) from={t0} to={t1}
.meas tran qoff640 integ v(q_off640) from={t0} to={t1}
.meas tran step_L640 param='2*(qon640-qoff640)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon780 integ v(q_on780) from={t0} to={t1}
.meas tran qoff780 integ v(q_off780) from={t0} to={t1}
.meas tran step_L780 param='2*(qon780-qoff780)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon1060 integ v(q_on1060) from={t0} to={t1}
.meas tran qoff1060 integ v(q_off1060) from={t0} to={t1}
.meas tran step_L1060 param='2*(qon1060-qoff1060)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon1175 integ v(q_on1175) from={t0} to={t1}
.meas tran qoff1175 integ v(q_off1175) from={t0} to={t1}
.meas tran step_L1175 param='2*(qon1175-qoff1175)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran qon1620 integ v(q_on1620) from={t0} to={t1}
.meas tran qoff1620 integ v(q_off1620) from={t0} to={t1}
.meas tran step_L1620 param='2*(qon1620-qoff1620)/(t1-t0)/(2*3.14159265*fr*a)*1e18'
.meas tran slope_long param='(step_L1620-step_L500)/1120'
.meas tran slope_2lsb param='(step_L535-step_L500)/35'
.meas tran slope_i_lsb_short param='(step_L170-step_L150)/20'
.meas tran therm_over_2lsb param='(step_L1175)/(step_L535-step_L500)'
.end
