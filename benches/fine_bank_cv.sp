* fine_bank_cv: differential capacitance of the whole ibank and pbank at the tank's swing:
* the FIXED (unswitchable) part with every line at 0, the span with every line at 1, the I
* LSB (code 1 - code 0) and the 64-LSB carry (code 64 - code 63, in LSB).  Method as in
* benches/fine_unit_cv.sp: a differential 3.2 GHz sine, 0.5 V a side (1 V peak
* differential) around vcm = 0.9 V through 1 ohm, fundamental of the current in quadrature.
* Lines come from kit buffers with tied inputs (hi = 1, lo = 0), as from the logic.
* A known answer: an ideal 10 fF capacitor a side must read cref_diff = 5 fF.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ibank.sp
.include ../spice/pbank.sp
.param fr=3.2e9 vcm=0.9 a=0.5 ctank=2.47p
.param t0=0.9375n t1=3.125n
vdd vdd 0 {vdd}
xhi vdd 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xlo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
vsp sp 0 sin({vcm} {a} {fr} 0 0 0)
vsn sn 0 sin({vcm} {-a} {fr} 0 0 0)
rsp sp p 1
rsn sn n 1

* ibank at code 0
vmp_i0 p dp_i0 0
vmn_i0 n dn_i0 0
bqd_i0 qd_i0 0 v=0.5*(i(vmp_i0)-i(vmn_i0))*cos(2*pi*fr*time)
x_i0 dp_i0 dn_i0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd 0 ibank
* ibank at code 1
vmp_i1 p dp_i1 0
vmn_i1 n dn_i1 0
bqd_i1 qd_i1 0 v=0.5*(i(vmp_i1)-i(vmn_i1))*cos(2*pi*fr*time)
x_i1 dp_i1 dn_i1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo lo vdd 0 ibank
* ibank at code 63
vmp_i63 p dp_i63 0
vmn_i63 n dn_i63 0
bqd_i63 qd_i63 0 v=0.5*(i(vmp_i63)-i(vmn_i63))*cos(2*pi*fr*time)
x_i63 dp_i63 dn_i63 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi vdd 0 ibank
* ibank at code 64
vmp_i64 p dp_i64 0
vmn_i64 n dn_i64 0
bqd_i64 qd_i64 0 v=0.5*(i(vmp_i64)-i(vmn_i64))*cos(2*pi*fr*time)
x_i64 dp_i64 dn_i64 hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd 0 ibank
* ibank at code 4095
vmp_i4095 p dp_i4095 0
vmn_i4095 n dn_i4095 0
bqd_i4095 qd_i4095 0 v=0.5*(i(vmp_i4095)-i(vmn_i4095))*cos(2*pi*fr*time)
x_i4095 dp_i4095 dn_i4095 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi vdd 0 ibank
* pbank with every group at 0 (phi = plo, early = 0)
vmp_p0 p dp_p0 0
vmn_p0 n dn_p0 0
bqd_p0 qd_p0 0 v=0.5*(i(vmp_p0)-i(vmn_p0))*cos(2*pi*fr*time)
x_p0 dp_p0 dn_p0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd 0 pbank
* pbank with every group at 1 (phi = plo, early = 0)
vmp_p127 p dp_p127 0
vmn_p127 n dn_p127 0
bqd_p127 qd_p127 0 v=0.5*(i(vmp_p127)-i(vmn_p127))*cos(2*pi*fr*time)
x_p127 dp_p127 dn_p127 hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo vdd 0 pbank
vmp_ref p dp_ref 0
vmn_ref n dn_ref 0
bqd_ref qd_ref 0 v=0.5*(i(vmp_ref)-i(vmn_ref))*cos(2*pi*fr*time)
crefp dp_ref 0 10f
crefn dn_ref 0 10f

.tran 0.5p 3.125n 0 0.78125p
.meas tran qd_i0 integ v(qd_i0) from={t0} to={t1}
.meas tran qd_i1 integ v(qd_i1) from={t0} to={t1}
.meas tran qd_i63 integ v(qd_i63) from={t0} to={t1}
.meas tran qd_i64 integ v(qd_i64) from={t0} to={t1}
.meas tran qd_i4095 integ v(qd_i4095) from={t0} to={t1}
.meas tran qd_p0 integ v(qd_p0) from={t0} to={t1}
.meas tran qd_p127 integ v(qd_p127) from={t0} to={t1}
.meas tran qd_ref integ v(qd_ref) from={t0} to={t1}
.meas tran cref_diff_ff param='2*qd_ref/(t1-t0)/(2*3.14159265*fr*2*a)*1e15'
.meas tran ibank_fixed_diff_ff param='2*qd_i0/(t1-t0)/(2*3.14159265*fr*2*a)*1e15'
.meas tran ibank_span_diff_ff param='2*(qd_i4095-qd_i0)/(t1-t0)/(2*3.14159265*fr*2*a)*1e15'
.meas tran ibank_span_mhz param='fr*ibank_span_diff_ff*1e-15/(2*ctank)*1e-6'
.meas tran ibank_lsb_diff_af param='2*(qd_i1-qd_i0)/(t1-t0)/(2*3.14159265*fr*2*a)*1e18'
.meas tran ibank_lsb_mean_diff_af param='ibank_span_diff_ff*1e3/4095'
.meas tran ibank_lsb_mean_khz param='fr*ibank_lsb_mean_diff_af*1e-18/(2*ctank)*1e-3'
.meas tran ibank_carry_lsb param='2*(qd_i64-qd_i63)/(t1-t0)/(2*3.14159265*fr*2*a)*1e18/ibank_lsb_mean_diff_af'
.meas tran ibank_code63_lsb param='2*(qd_i63-qd_i0)/(t1-t0)/(2*3.14159265*fr*2*a)*1e18/ibank_lsb_mean_diff_af'
.meas tran pbank_fixed_diff_ff param='2*qd_p0/(t1-t0)/(2*3.14159265*fr*2*a)*1e15'
.meas tran pbank_span_diff_ff param='2*(qd_p127-qd_p0)/(t1-t0)/(2*3.14159265*fr*2*a)*1e15'
.meas tran pbank_unit_mean_khz param='fr*pbank_span_diff_ff*1e-15/127/(2*ctank)*1e-3'
.end
