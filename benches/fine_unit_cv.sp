* fine_unit_cv: capacitance step of ONE P unit (pbank_cell) and ONE I LSB (ibank_lsb) at the
* tank's swing (design review R4).  Each unit hangs on a large-signal differential sine at
* 3.2 GHz around the tank's common mode vcm (0.9 V: the complementary core sits near vdd/2),
* fed through 1 ohm; the effective capacitance is the fundamental of the unit's current in
* quadrature with the drive:  C = (2/Tw) integral(i cos wt) / (w A)  over Tw = 7 cycles after
* 3 cycles of start.  Differential C = (Cp + Cn)/4 from i_d = (i_p - i_n)/2 against 2A.
* Each unit sits twice, line at 1 (on) and at 0 (off); its control lines come from kit
* cells (buf_1 true, inv_1 complement) as in the banks.  Three swings: A = 0.4, 0.5, 0.7 V
* a side (0.8, 1.0, 1.4 V peak differential: the core's budget; 1.0 V is the design point).
* A known answer: an ideal 1 fF capacitor a side must read cref_diff = 0.5 fF.
* CPU: 3.3 s at tt (by hand, 2026-12-22, one thread, machine loaded ~10 on 8 cores).
* Figures: <unit>_<swing>_step_diff (aF), punit_<swing>_step_side (aF, the P unit's outp
* side, L 0.54 against 0.50), <unit>_<swing>_khz on ctank (df = f dC / (2 ctank)).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.param fr=3.2e9 vcm=0.9 ctank=2.47p
.param t0=0.9375n t1=3.125n
vdd vdd 0 {vdd}
* control lines: 1 and 0 states from kit cells (tied inputs)
xbh vdd 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xih vdd 0 0 vdd vdd cb1 sky130_fd_sc_hd__inv_1
xbl 0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xil 0 0 0 vdd vdd cb0 sky130_fd_sc_hd__inv_1

* swing a40: 0.4 V a side
vsp_a40 sp_a40 0 sin({vcm} 0.4 {fr} 0 0 0)
vsn_a40 sn_a40 0 sin({vcm} -0.4 {fr} 0 0 0)
rsp_a40 sp_a40 p_a40 1
rsn_a40 sn_a40 n_a40 1
vmp_pon_a40 p_a40 dp_pon_a40 0
vmn_pon_a40 n_a40 dn_pon_a40 0
x_pon_a40 dp_pon_a40 dn_pon_a40 c1 cb1 0 pbank_cell n=1
bqp_pon_a40 qp_pon_a40 0 v=i(vmp_pon_a40)*cos(2*pi*fr*time)
bqd_pon_a40 qd_pon_a40 0 v=0.5*(i(vmp_pon_a40)-i(vmn_pon_a40))*cos(2*pi*fr*time)
vmp_poff_a40 p_a40 dp_poff_a40 0
vmn_poff_a40 n_a40 dn_poff_a40 0
x_poff_a40 dp_poff_a40 dn_poff_a40 c0 cb0 0 pbank_cell n=1
bqp_poff_a40 qp_poff_a40 0 v=i(vmp_poff_a40)*cos(2*pi*fr*time)
bqd_poff_a40 qd_poff_a40 0 v=0.5*(i(vmp_poff_a40)-i(vmn_poff_a40))*cos(2*pi*fr*time)
vmp_ion_a40 p_a40 dp_ion_a40 0
vmn_ion_a40 n_a40 dn_ion_a40 0
x_ion_a40 dp_ion_a40 dn_ion_a40 c1 cb1 0 ibank_lsb
bqp_ion_a40 qp_ion_a40 0 v=i(vmp_ion_a40)*cos(2*pi*fr*time)
bqd_ion_a40 qd_ion_a40 0 v=0.5*(i(vmp_ion_a40)-i(vmn_ion_a40))*cos(2*pi*fr*time)
vmp_ioff_a40 p_a40 dp_ioff_a40 0
vmn_ioff_a40 n_a40 dn_ioff_a40 0
x_ioff_a40 dp_ioff_a40 dn_ioff_a40 c0 cb0 0 ibank_lsb
bqp_ioff_a40 qp_ioff_a40 0 v=i(vmp_ioff_a40)*cos(2*pi*fr*time)
bqd_ioff_a40 qd_ioff_a40 0 v=0.5*(i(vmp_ioff_a40)-i(vmn_ioff_a40))*cos(2*pi*fr*time)
* swing a50: 0.5 V a side
vsp_a50 sp_a50 0 sin({vcm} 0.5 {fr} 0 0 0)
vsn_a50 sn_a50 0 sin({vcm} -0.5 {fr} 0 0 0)
rsp_a50 sp_a50 p_a50 1
rsn_a50 sn_a50 n_a50 1
vmp_pon_a50 p_a50 dp_pon_a50 0
vmn_pon_a50 n_a50 dn_pon_a50 0
x_pon_a50 dp_pon_a50 dn_pon_a50 c1 cb1 0 pbank_cell n=1
bqp_pon_a50 qp_pon_a50 0 v=i(vmp_pon_a50)*cos(2*pi*fr*time)
bqd_pon_a50 qd_pon_a50 0 v=0.5*(i(vmp_pon_a50)-i(vmn_pon_a50))*cos(2*pi*fr*time)
vmp_poff_a50 p_a50 dp_poff_a50 0
vmn_poff_a50 n_a50 dn_poff_a50 0
x_poff_a50 dp_poff_a50 dn_poff_a50 c0 cb0 0 pbank_cell n=1
bqp_poff_a50 qp_poff_a50 0 v=i(vmp_poff_a50)*cos(2*pi*fr*time)
bqd_poff_a50 qd_poff_a50 0 v=0.5*(i(vmp_poff_a50)-i(vmn_poff_a50))*cos(2*pi*fr*time)
vmp_ion_a50 p_a50 dp_ion_a50 0
vmn_ion_a50 n_a50 dn_ion_a50 0
x_ion_a50 dp_ion_a50 dn_ion_a50 c1 cb1 0 ibank_lsb
bqp_ion_a50 qp_ion_a50 0 v=i(vmp_ion_a50)*cos(2*pi*fr*time)
bqd_ion_a50 qd_ion_a50 0 v=0.5*(i(vmp_ion_a50)-i(vmn_ion_a50))*cos(2*pi*fr*time)
vmp_ioff_a50 p_a50 dp_ioff_a50 0
vmn_ioff_a50 n_a50 dn_ioff_a50 0
x_ioff_a50 dp_ioff_a50 dn_ioff_a50 c0 cb0 0 ibank_lsb
bqp_ioff_a50 qp_ioff_a50 0 v=i(vmp_ioff_a50)*cos(2*pi*fr*time)
bqd_ioff_a50 qd_ioff_a50 0 v=0.5*(i(vmp_ioff_a50)-i(vmn_ioff_a50))*cos(2*pi*fr*time)
* swing a70: 0.7 V a side
vsp_a70 sp_a70 0 sin({vcm} 0.7 {fr} 0 0 0)
vsn_a70 sn_a70 0 sin({vcm} -0.7 {fr} 0 0 0)
rsp_a70 sp_a70 p_a70 1
rsn_a70 sn_a70 n_a70 1
vmp_pon_a70 p_a70 dp_pon_a70 0
vmn_pon_a70 n_a70 dn_pon_a70 0
x_pon_a70 dp_pon_a70 dn_pon_a70 c1 cb1 0 pbank_cell n=1
bqp_pon_a70 qp_pon_a70 0 v=i(vmp_pon_a70)*cos(2*pi*fr*time)
bqd_pon_a70 qd_pon_a70 0 v=0.5*(i(vmp_pon_a70)-i(vmn_pon_a70))*cos(2*pi*fr*time)
vmp_poff_a70 p_a70 dp_poff_a70 0
vmn_poff_a70 n_a70 dn_poff_a70 0
x_poff_a70 dp_poff_a70 dn_poff_a70 c0 cb0 0 pbank_cell n=1
bqp_poff_a70 qp_poff_a70 0 v=i(vmp_poff_a70)*cos(2*pi*fr*time)
bqd_poff_a70 qd_poff_a70 0 v=0.5*(i(vmp_poff_a70)-i(vmn_poff_a70))*cos(2*pi*fr*time)
vmp_ion_a70 p_a70 dp_ion_a70 0
vmn_ion_a70 n_a70 dn_ion_a70 0
x_ion_a70 dp_ion_a70 dn_ion_a70 c1 cb1 0 ibank_lsb
bqp_ion_a70 qp_ion_a70 0 v=i(vmp_ion_a70)*cos(2*pi*fr*time)
bqd_ion_a70 qd_ion_a70 0 v=0.5*(i(vmp_ion_a70)-i(vmn_ion_a70))*cos(2*pi*fr*time)
vmp_ioff_a70 p_a70 dp_ioff_a70 0
vmn_ioff_a70 n_a70 dn_ioff_a70 0
x_ioff_a70 dp_ioff_a70 dn_ioff_a70 c0 cb0 0 ibank_lsb
bqp_ioff_a70 qp_ioff_a70 0 v=i(vmp_ioff_a70)*cos(2*pi*fr*time)
bqd_ioff_a70 qd_ioff_a70 0 v=0.5*(i(vmp_ioff_a70)-i(vmn_ioff_a70))*cos(2*pi*fr*time)
* known answer: ideal 1 fF a side on the 0.5 V swing
vmp_ref p_a50 dp_ref 0
vmn_ref n_a50 dn_ref 0
crefp dp_ref 0 1f
crefn dn_ref 0 1f
bqd_ref qd_ref 0 v=0.5*(i(vmp_ref)-i(vmn_ref))*cos(2*pi*fr*time)

.tran 0.5p 3.125n 0 0.78125p
.meas tran qd_ref integ v(qd_ref) from={t0} to={t1}
.meas tran cref_diff param='2*qd_ref/(t1-t0)/(2*3.14159265*fr*2*0.5)'
.meas tran qp_pon_a40 integ v(qp_pon_a40) from={t0} to={t1}
.meas tran qd_pon_a40 integ v(qd_pon_a40) from={t0} to={t1}
.meas tran qp_poff_a40 integ v(qp_poff_a40) from={t0} to={t1}
.meas tran qd_poff_a40 integ v(qd_poff_a40) from={t0} to={t1}
.meas tran qp_ion_a40 integ v(qp_ion_a40) from={t0} to={t1}
.meas tran qd_ion_a40 integ v(qd_ion_a40) from={t0} to={t1}
.meas tran qp_ioff_a40 integ v(qp_ioff_a40) from={t0} to={t1}
.meas tran qd_ioff_a40 integ v(qd_ioff_a40) from={t0} to={t1}
.meas tran punit_a40_on_diff param='2*qd_pon_a40/(t1-t0)/(2*3.14159265*fr*2*0.4)*1e18'
.meas tran punit_a40_off_diff param='2*qd_poff_a40/(t1-t0)/(2*3.14159265*fr*2*0.4)*1e18'
.meas tran punit_a40_step_diff param='2*(qd_pon_a40-qd_poff_a40)/(t1-t0)/(2*3.14159265*fr*2*0.4)*1e18'
.meas tran punit_a40_khz param='fr*punit_a40_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran iunit_a40_on_diff param='2*qd_ion_a40/(t1-t0)/(2*3.14159265*fr*2*0.4)*1e18'
.meas tran iunit_a40_off_diff param='2*qd_ioff_a40/(t1-t0)/(2*3.14159265*fr*2*0.4)*1e18'
.meas tran iunit_a40_step_diff param='2*(qd_ion_a40-qd_ioff_a40)/(t1-t0)/(2*3.14159265*fr*2*0.4)*1e18'
.meas tran iunit_a40_khz param='fr*iunit_a40_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran punit_a40_step_side param='2*(qp_pon_a40-qp_poff_a40)/(t1-t0)/(2*3.14159265*fr*0.4)*1e18'
.meas tran qp_pon_a50 integ v(qp_pon_a50) from={t0} to={t1}
.meas tran qd_pon_a50 integ v(qd_pon_a50) from={t0} to={t1}
.meas tran qp_poff_a50 integ v(qp_poff_a50) from={t0} to={t1}
.meas tran qd_poff_a50 integ v(qd_poff_a50) from={t0} to={t1}
.meas tran qp_ion_a50 integ v(qp_ion_a50) from={t0} to={t1}
.meas tran qd_ion_a50 integ v(qd_ion_a50) from={t0} to={t1}
.meas tran qp_ioff_a50 integ v(qp_ioff_a50) from={t0} to={t1}
.meas tran qd_ioff_a50 integ v(qd_ioff_a50) from={t0} to={t1}
.meas tran punit_a50_on_diff param='2*qd_pon_a50/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_a50_off_diff param='2*qd_poff_a50/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_a50_step_diff param='2*(qd_pon_a50-qd_poff_a50)/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_a50_khz param='fr*punit_a50_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran iunit_a50_on_diff param='2*qd_ion_a50/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_a50_off_diff param='2*qd_ioff_a50/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_a50_step_diff param='2*(qd_ion_a50-qd_ioff_a50)/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_a50_khz param='fr*iunit_a50_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran punit_a50_step_side param='2*(qp_pon_a50-qp_poff_a50)/(t1-t0)/(2*3.14159265*fr*0.5)*1e18'
.meas tran qp_pon_a70 integ v(qp_pon_a70) from={t0} to={t1}
.meas tran qd_pon_a70 integ v(qd_pon_a70) from={t0} to={t1}
.meas tran qp_poff_a70 integ v(qp_poff_a70) from={t0} to={t1}
.meas tran qd_poff_a70 integ v(qd_poff_a70) from={t0} to={t1}
.meas tran qp_ion_a70 integ v(qp_ion_a70) from={t0} to={t1}
.meas tran qd_ion_a70 integ v(qd_ion_a70) from={t0} to={t1}
.meas tran qp_ioff_a70 integ v(qp_ioff_a70) from={t0} to={t1}
.meas tran qd_ioff_a70 integ v(qd_ioff_a70) from={t0} to={t1}
.meas tran punit_a70_on_diff param='2*qd_pon_a70/(t1-t0)/(2*3.14159265*fr*2*0.7)*1e18'
.meas tran punit_a70_off_diff param='2*qd_poff_a70/(t1-t0)/(2*3.14159265*fr*2*0.7)*1e18'
.meas tran punit_a70_step_diff param='2*(qd_pon_a70-qd_poff_a70)/(t1-t0)/(2*3.14159265*fr*2*0.7)*1e18'
.meas tran punit_a70_khz param='fr*punit_a70_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran iunit_a70_on_diff param='2*qd_ion_a70/(t1-t0)/(2*3.14159265*fr*2*0.7)*1e18'
.meas tran iunit_a70_off_diff param='2*qd_ioff_a70/(t1-t0)/(2*3.14159265*fr*2*0.7)*1e18'
.meas tran iunit_a70_step_diff param='2*(qd_ion_a70-qd_ioff_a70)/(t1-t0)/(2*3.14159265*fr*2*0.7)*1e18'
.meas tran iunit_a70_khz param='fr*iunit_a70_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran punit_a70_step_side param='2*(qp_pon_a70-qp_poff_a70)/(t1-t0)/(2*3.14159265*fr*0.7)*1e18'
.end
