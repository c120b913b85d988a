* fine_unit_cv: capacitance step of ONE P unit (pbank_cell) and ONE I LSB (ibank_lsb) at the
* tank's operating point (design review R4, R38).  Each unit hangs on a large-signal
* differential sine at 3.2 GHz around a common mode, fed through 1 ohm; the effective
* capacitance is the fundamental of the unit's current in quadrature with the drive:
* C = (2/Tw) integral(i cos wt) / (w A) over Tw = 7 cycles after 3 cycles of start.
* Differential C = (Cp + Cn)/4 from i_d = (i_p - i_n)/2 against 2A.
* Operating point (R38): the tank's own common mode in oscillation, 1.05 to 1.35 V over the
* corners and crossings (benches/dco_tune.sp's tank_cm_v: ~1.07 ss, 1.17 tt, 1.28 ff), not the
* core's DC 0.9 V, where the units read a few % apart.  Five points: the swings A = 0.4, 0.5,
* 0.7 V a side (0.8, 1.0, 1.4 V peak differential; 1.0 V is the design point) at vcm (1.2 V,
* the middle of that range), and A = 0.5 V at the range's ends, 1.05 V (c105) and 1.35 V (c135).
* Drivers as in the product, each unit its own (lines shared by all the units bounce with
* their channel currents, and R38 found the P unit read low on them): the P unit as pbank's group 0, the logic's line
* (plo0) through a kit buf_2, the bank's mux2_1 (early = 0 selects plo), buf_1 for c and inv_1
* for cb, with pbank's wire loads; the I LSB as ibank's b0, the logic's line through a kit
* buf_2 (c) and the bank's inv_1 for cb, with ibank's wire load.  Each unit sits twice, its
* line at 1 (on) and at 0 (off).
* A known answer: an ideal 1 fF capacitor a side must read cref_diff = 0.5 fF.
* Figures: <unit>_<point>_step_diff (aF), punit_<point>_step_side (aF, the P unit's outp
* side), <unit>_<point>_khz on ctank (df = f dC / (2 ctank)), i_to_p_<point> (the I LSB over
* the P unit), for the points a40, a50, a70 (at vcm), c105 and c135 (A = 0.5 V).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.param fr=3.2e9 vcm=1.2 ctank=2.47p
.param t0=0.9375n t1=3.125n
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* DRIVERS AS IN THE PRODUCT
* P unit: pbank's group 0 with its line chain (pbank.sp: mux2_1, buf_1, inv_1, wires); s is
* the logic's level for plo0 (and phi0), early held at 0
.subckt pu_drv outp outn s vdd
xbl s 0 0 vdd vdd pl sky130_fd_sc_hd__buf_2
xmux pl pl 0 0 0 vdd vdd x sky130_fd_sc_hd__mux2_1
xbuf x 0 0 vdd vdd c sky130_fd_sc_hd__buf_1
xinv x 0 0 vdd vdd cb sky130_fd_sc_hd__inv_1
xu outp outn c cb 0 pbank_g0
Cw_x x 0 1.25f
Cw_c c 0 1.0f
Cw_cb cb 0 1.0f
.ends pu_drv
* I LSB: ibank's b0 with its line chain (the logic's buf_2, the bank's inv_1, its wire)
.subckt il_drv outp outn s vdd
xbl s 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xinv b0 0 0 vdd vdd bb0 sky130_fd_sc_hd__inv_1
xu outp outn b0 bb0 0 ibank_lsb
Cw_bb0 bb0 0 1.25f
.ends il_drv

* point a40: 0.4 V a side around vcm
vsp_a40 sp_a40 0 sin({vcm} 0.4 {fr} 0 0 0)
vsn_a40 sn_a40 0 sin({vcm} -0.4 {fr} 0 0 0)
rsp_a40 sp_a40 p_a40 1
rsn_a40 sn_a40 n_a40 1
vmp_pon_a40 p_a40 dp_pon_a40 0
vmn_pon_a40 n_a40 dn_pon_a40 0
x_pon_a40 dp_pon_a40 dn_pon_a40 hi vdd pu_drv
bqp_pon_a40 qp_pon_a40 0 v=i(vmp_pon_a40)*cos(2*pi*fr*time)
bqd_pon_a40 qd_pon_a40 0 v=0.5*(i(vmp_pon_a40)-i(vmn_pon_a40))*cos(2*pi*fr*time)
vmp_poff_a40 p_a40 dp_poff_a40 0
vmn_poff_a40 n_a40 dn_poff_a40 0
x_poff_a40 dp_poff_a40 dn_poff_a40 lo vdd pu_drv
bqp_poff_a40 qp_poff_a40 0 v=i(vmp_poff_a40)*cos(2*pi*fr*time)
bqd_poff_a40 qd_poff_a40 0 v=0.5*(i(vmp_poff_a40)-i(vmn_poff_a40))*cos(2*pi*fr*time)
vmp_ion_a40 p_a40 dp_ion_a40 0
vmn_ion_a40 n_a40 dn_ion_a40 0
x_ion_a40 dp_ion_a40 dn_ion_a40 hi vdd il_drv
bqp_ion_a40 qp_ion_a40 0 v=i(vmp_ion_a40)*cos(2*pi*fr*time)
bqd_ion_a40 qd_ion_a40 0 v=0.5*(i(vmp_ion_a40)-i(vmn_ion_a40))*cos(2*pi*fr*time)
vmp_ioff_a40 p_a40 dp_ioff_a40 0
vmn_ioff_a40 n_a40 dn_ioff_a40 0
x_ioff_a40 dp_ioff_a40 dn_ioff_a40 lo vdd il_drv
bqp_ioff_a40 qp_ioff_a40 0 v=i(vmp_ioff_a40)*cos(2*pi*fr*time)
bqd_ioff_a40 qd_ioff_a40 0 v=0.5*(i(vmp_ioff_a40)-i(vmn_ioff_a40))*cos(2*pi*fr*time)
* point a50: 0.5 V a side around vcm
vsp_a50 sp_a50 0 sin({vcm} 0.5 {fr} 0 0 0)
vsn_a50 sn_a50 0 sin({vcm} -0.5 {fr} 0 0 0)
rsp_a50 sp_a50 p_a50 1
rsn_a50 sn_a50 n_a50 1
vmp_pon_a50 p_a50 dp_pon_a50 0
vmn_pon_a50 n_a50 dn_pon_a50 0
x_pon_a50 dp_pon_a50 dn_pon_a50 hi vdd pu_drv
bqp_pon_a50 qp_pon_a50 0 v=i(vmp_pon_a50)*cos(2*pi*fr*time)
bqd_pon_a50 qd_pon_a50 0 v=0.5*(i(vmp_pon_a50)-i(vmn_pon_a50))*cos(2*pi*fr*time)
vmp_poff_a50 p_a50 dp_poff_a50 0
vmn_poff_a50 n_a50 dn_poff_a50 0
x_poff_a50 dp_poff_a50 dn_poff_a50 lo vdd pu_drv
bqp_poff_a50 qp_poff_a50 0 v=i(vmp_poff_a50)*cos(2*pi*fr*time)
bqd_poff_a50 qd_poff_a50 0 v=0.5*(i(vmp_poff_a50)-i(vmn_poff_a50))*cos(2*pi*fr*time)
vmp_ion_a50 p_a50 dp_ion_a50 0
vmn_ion_a50 n_a50 dn_ion_a50 0
x_ion_a50 dp_ion_a50 dn_ion_a50 hi vdd il_drv
bqp_ion_a50 qp_ion_a50 0 v=i(vmp_ion_a50)*cos(2*pi*fr*time)
bqd_ion_a50 qd_ion_a50 0 v=0.5*(i(vmp_ion_a50)-i(vmn_ion_a50))*cos(2*pi*fr*time)
vmp_ioff_a50 p_a50 dp_ioff_a50 0
vmn_ioff_a50 n_a50 dn_ioff_a50 0
x_ioff_a50 dp_ioff_a50 dn_ioff_a50 lo vdd il_drv
bqp_ioff_a50 qp_ioff_a50 0 v=i(vmp_ioff_a50)*cos(2*pi*fr*time)
bqd_ioff_a50 qd_ioff_a50 0 v=0.5*(i(vmp_ioff_a50)-i(vmn_ioff_a50))*cos(2*pi*fr*time)
* point a70: 0.7 V a side around vcm
vsp_a70 sp_a70 0 sin({vcm} 0.7 {fr} 0 0 0)
vsn_a70 sn_a70 0 sin({vcm} -0.7 {fr} 0 0 0)
rsp_a70 sp_a70 p_a70 1
rsn_a70 sn_a70 n_a70 1
vmp_pon_a70 p_a70 dp_pon_a70 0
vmn_pon_a70 n_a70 dn_pon_a70 0
x_pon_a70 dp_pon_a70 dn_pon_a70 hi vdd pu_drv
bqp_pon_a70 qp_pon_a70 0 v=i(vmp_pon_a70)*cos(2*pi*fr*time)
bqd_pon_a70 qd_pon_a70 0 v=0.5*(i(vmp_pon_a70)-i(vmn_pon_a70))*cos(2*pi*fr*time)
vmp_poff_a70 p_a70 dp_poff_a70 0
vmn_poff_a70 n_a70 dn_poff_a70 0
x_poff_a70 dp_poff_a70 dn_poff_a70 lo vdd pu_drv
bqp_poff_a70 qp_poff_a70 0 v=i(vmp_poff_a70)*cos(2*pi*fr*time)
bqd_poff_a70 qd_poff_a70 0 v=0.5*(i(vmp_poff_a70)-i(vmn_poff_a70))*cos(2*pi*fr*time)
vmp_ion_a70 p_a70 dp_ion_a70 0
vmn_ion_a70 n_a70 dn_ion_a70 0
x_ion_a70 dp_ion_a70 dn_ion_a70 hi vdd il_drv
bqp_ion_a70 qp_ion_a70 0 v=i(vmp_ion_a70)*cos(2*pi*fr*time)
bqd_ion_a70 qd_ion_a70 0 v=0.5*(i(vmp_ion_a70)-i(vmn_ion_a70))*cos(2*pi*fr*time)
vmp_ioff_a70 p_a70 dp_ioff_a70 0
vmn_ioff_a70 n_a70 dn_ioff_a70 0
x_ioff_a70 dp_ioff_a70 dn_ioff_a70 lo vdd il_drv
bqp_ioff_a70 qp_ioff_a70 0 v=i(vmp_ioff_a70)*cos(2*pi*fr*time)
bqd_ioff_a70 qd_ioff_a70 0 v=0.5*(i(vmp_ioff_a70)-i(vmn_ioff_a70))*cos(2*pi*fr*time)
* point c105: 0.5 V a side around 1.05
vsp_c105 sp_c105 0 sin(1.05 0.5 {fr} 0 0 0)
vsn_c105 sn_c105 0 sin(1.05 -0.5 {fr} 0 0 0)
rsp_c105 sp_c105 p_c105 1
rsn_c105 sn_c105 n_c105 1
vmp_pon_c105 p_c105 dp_pon_c105 0
vmn_pon_c105 n_c105 dn_pon_c105 0
x_pon_c105 dp_pon_c105 dn_pon_c105 hi vdd pu_drv
bqp_pon_c105 qp_pon_c105 0 v=i(vmp_pon_c105)*cos(2*pi*fr*time)
bqd_pon_c105 qd_pon_c105 0 v=0.5*(i(vmp_pon_c105)-i(vmn_pon_c105))*cos(2*pi*fr*time)
vmp_poff_c105 p_c105 dp_poff_c105 0
vmn_poff_c105 n_c105 dn_poff_c105 0
x_poff_c105 dp_poff_c105 dn_poff_c105 lo vdd pu_drv
bqp_poff_c105 qp_poff_c105 0 v=i(vmp_poff_c105)*cos(2*pi*fr*time)
bqd_poff_c105 qd_poff_c105 0 v=0.5*(i(vmp_poff_c105)-i(vmn_poff_c105))*cos(2*pi*fr*time)
vmp_ion_c105 p_c105 dp_ion_c105 0
vmn_ion_c105 n_c105 dn_ion_c105 0
x_ion_c105 dp_ion_c105 dn_ion_c105 hi vdd il_drv
bqp_ion_c105 qp_ion_c105 0 v=i(vmp_ion_c105)*cos(2*pi*fr*time)
bqd_ion_c105 qd_ion_c105 0 v=0.5*(i(vmp_ion_c105)-i(vmn_ion_c105))*cos(2*pi*fr*time)
vmp_ioff_c105 p_c105 dp_ioff_c105 0
vmn_ioff_c105 n_c105 dn_ioff_c105 0
x_ioff_c105 dp_ioff_c105 dn_ioff_c105 lo vdd il_drv
bqp_ioff_c105 qp_ioff_c105 0 v=i(vmp_ioff_c105)*cos(2*pi*fr*time)
bqd_ioff_c105 qd_ioff_c105 0 v=0.5*(i(vmp_ioff_c105)-i(vmn_ioff_c105))*cos(2*pi*fr*time)
* point c135: 0.5 V a side around 1.35
vsp_c135 sp_c135 0 sin(1.35 0.5 {fr} 0 0 0)
vsn_c135 sn_c135 0 sin(1.35 -0.5 {fr} 0 0 0)
rsp_c135 sp_c135 p_c135 1
rsn_c135 sn_c135 n_c135 1
vmp_pon_c135 p_c135 dp_pon_c135 0
vmn_pon_c135 n_c135 dn_pon_c135 0
x_pon_c135 dp_pon_c135 dn_pon_c135 hi vdd pu_drv
bqp_pon_c135 qp_pon_c135 0 v=i(vmp_pon_c135)*cos(2*pi*fr*time)
bqd_pon_c135 qd_pon_c135 0 v=0.5*(i(vmp_pon_c135)-i(vmn_pon_c135))*cos(2*pi*fr*time)
vmp_poff_c135 p_c135 dp_poff_c135 0
vmn_poff_c135 n_c135 dn_poff_c135 0
x_poff_c135 dp_poff_c135 dn_poff_c135 lo vdd pu_drv
bqp_poff_c135 qp_poff_c135 0 v=i(vmp_poff_c135)*cos(2*pi*fr*time)
bqd_poff_c135 qd_poff_c135 0 v=0.5*(i(vmp_poff_c135)-i(vmn_poff_c135))*cos(2*pi*fr*time)
vmp_ion_c135 p_c135 dp_ion_c135 0
vmn_ion_c135 n_c135 dn_ion_c135 0
x_ion_c135 dp_ion_c135 dn_ion_c135 hi vdd il_drv
bqp_ion_c135 qp_ion_c135 0 v=i(vmp_ion_c135)*cos(2*pi*fr*time)
bqd_ion_c135 qd_ion_c135 0 v=0.5*(i(vmp_ion_c135)-i(vmn_ion_c135))*cos(2*pi*fr*time)
vmp_ioff_c135 p_c135 dp_ioff_c135 0
vmn_ioff_c135 n_c135 dn_ioff_c135 0
x_ioff_c135 dp_ioff_c135 dn_ioff_c135 lo vdd il_drv
bqp_ioff_c135 qp_ioff_c135 0 v=i(vmp_ioff_c135)*cos(2*pi*fr*time)
bqd_ioff_c135 qd_ioff_c135 0 v=0.5*(i(vmp_ioff_c135)-i(vmn_ioff_c135))*cos(2*pi*fr*time)
* known answer: ideal 1 fF a side on the a50 point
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
.meas tran i_to_p_a40 param='iunit_a40_step_diff/punit_a40_step_diff'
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
.meas tran i_to_p_a50 param='iunit_a50_step_diff/punit_a50_step_diff'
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
.meas tran i_to_p_a70 param='iunit_a70_step_diff/punit_a70_step_diff'
.meas tran qp_pon_c105 integ v(qp_pon_c105) from={t0} to={t1}
.meas tran qd_pon_c105 integ v(qd_pon_c105) from={t0} to={t1}
.meas tran qp_poff_c105 integ v(qp_poff_c105) from={t0} to={t1}
.meas tran qd_poff_c105 integ v(qd_poff_c105) from={t0} to={t1}
.meas tran qp_ion_c105 integ v(qp_ion_c105) from={t0} to={t1}
.meas tran qd_ion_c105 integ v(qd_ion_c105) from={t0} to={t1}
.meas tran qp_ioff_c105 integ v(qp_ioff_c105) from={t0} to={t1}
.meas tran qd_ioff_c105 integ v(qd_ioff_c105) from={t0} to={t1}
.meas tran punit_c105_on_diff param='2*qd_pon_c105/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_c105_off_diff param='2*qd_poff_c105/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_c105_step_diff param='2*(qd_pon_c105-qd_poff_c105)/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_c105_khz param='fr*punit_c105_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran iunit_c105_on_diff param='2*qd_ion_c105/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_c105_off_diff param='2*qd_ioff_c105/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_c105_step_diff param='2*(qd_ion_c105-qd_ioff_c105)/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_c105_khz param='fr*iunit_c105_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran punit_c105_step_side param='2*(qp_pon_c105-qp_poff_c105)/(t1-t0)/(2*3.14159265*fr*0.5)*1e18'
.meas tran i_to_p_c105 param='iunit_c105_step_diff/punit_c105_step_diff'
.meas tran qp_pon_c135 integ v(qp_pon_c135) from={t0} to={t1}
.meas tran qd_pon_c135 integ v(qd_pon_c135) from={t0} to={t1}
.meas tran qp_poff_c135 integ v(qp_poff_c135) from={t0} to={t1}
.meas tran qd_poff_c135 integ v(qd_poff_c135) from={t0} to={t1}
.meas tran qp_ion_c135 integ v(qp_ion_c135) from={t0} to={t1}
.meas tran qd_ion_c135 integ v(qd_ion_c135) from={t0} to={t1}
.meas tran qp_ioff_c135 integ v(qp_ioff_c135) from={t0} to={t1}
.meas tran qd_ioff_c135 integ v(qd_ioff_c135) from={t0} to={t1}
.meas tran punit_c135_on_diff param='2*qd_pon_c135/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_c135_off_diff param='2*qd_poff_c135/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_c135_step_diff param='2*(qd_pon_c135-qd_poff_c135)/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran punit_c135_khz param='fr*punit_c135_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran iunit_c135_on_diff param='2*qd_ion_c135/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_c135_off_diff param='2*qd_ioff_c135/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_c135_step_diff param='2*(qd_ion_c135-qd_ioff_c135)/(t1-t0)/(2*3.14159265*fr*2*0.5)*1e18'
.meas tran iunit_c135_khz param='fr*iunit_c135_step_diff*1e-18/(2*ctank)*1e-3'
.meas tran punit_c135_step_side param='2*(qp_pon_c135-qp_poff_c135)/(t1-t0)/(2*3.14159265*fr*0.5)*1e18'
.meas tran i_to_p_c135 param='iunit_c135_step_diff/punit_c135_step_diff'
.end
