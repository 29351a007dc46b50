* Reset residuals and power of the conversion bench
* Residual of each reset, taken as reset falls
.meas tran residual_1_mv find par('(v(xdut.outp)-v(xdut.outn))*1e3') when v(reset)={vdd/2} fall=2
.meas tran residual_4_mv find par('(v(xdut.outp)-v(xdut.outn))*1e3') when v(reset)={vdd/2} fall=5

* Static power while armed, over two whole CMFB phase periods that start 30 ns after arm rises
* and end 40 ns before the first hit, and the energy of the late conversion
.meas tran arm_ns when v(arm)={vddd/2} rise=1
.meas tran window_after_arm_ns param='(e2_1-150n-arm_ns)*1e9'
.meas tran idle_vdd avg i(vdd) from={e2_1-150n} to={e2_1-50n}
.meas tran idle_vddd avg i(vddd) from={e2_1-150n} to={e2_1-50n}
.meas tran idle_iref avg i(viref) from={e2_1-150n} to={e2_1-50n}
.meas tran charge_vdd integ i(vdd) from={th3-10n} to={th3+990n}
.meas tran charge_vddd integ i(vddd) from={th3-10n} to={th3+990n}
.meas tran static_uw param='-(idle_vdd*vdd+idle_vddd*vddd+idle_iref*vdd)*1e6+0*window_after_arm_ns'
.meas tran conversion_pj param='-((charge_vdd-idle_vdd*1u)*vdd+(charge_vddd-idle_vddd*1u)*vddd)*1e12'
.meas tran power_mw param='(static_uw*1e-6+conversion_pj*1e-12*50e3)*1e3'
