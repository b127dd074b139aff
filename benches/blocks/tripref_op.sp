tripref levels and supply current
.include circuits/tripref.sp
.options method=gear reltol=1e-4

* Idle current is taken from a transient so that no operating-point shortcut hides a start-up fault.
vdd vdd0 0 pwl(0 0 1n {vdd})
rdd vdd0 vdd 1
xref vt vtcm vdd 0 tripref

.save v(vt) v(vtcm) i(vdd)
.tran 0.1n 300n

.meas tran vt_v find v(vt) at=299n
.meas tran vtcm_v find v(vtcm) at=299n
.meas tran vt_200 find v(vt) at=200n
.meas tran idd avg i(vdd) from=250n to=299n
.meas tran vt_drift_mv param='1e3*abs(vt_v-vt_200)'
.meas tran ref_current_ua param='-1e6*idd'
.meas tran ref_power_mw param='-1e3*idd*vdd'

.end
