gleam-stretch model block run: comparator threshold and delay at the rundown slope
.include ../../build/netlist/bias.spice
.include ../../build/netlist/comparator.spice

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd pd_source pd 2k
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
XCbn vbn 0 cparasitic C=0.6p
XCbp vbp 0 cparasitic C=1p
XCcn vcn 0 cparasitic C=0.3p
XCcp vcp 0 cparasitic C=0.4p
XCcm vcm 0 cparasitic C=30f

* INPUT RAMPS
* fast is the channel's rundown slope (V/s, differential), set from the charge block run; slow
* is a tenth of it. The two crossings give the threshold and the delay. The fast input then
* returns to zero in 10 ns, as reset brings the integrator's output back. Both pairs sit on the
* bias cell's own vcm, as the integrator's outputs do, and reach the comparator through 1 kOhm.
.param fast=0.31e6
.param slow={fast/10} t0=1u tf={0.1/fast} ts={0.04/slow} t_back={t0+tf+200n}
vfast fast_d 0 pwl(0 0.05 {t0} 0.05 {t0+tf} -0.05 {t_back} -0.05 {t_back+10n} 0)
vslow slow_d 0 pwl(0 0 {t0} 0 {t0+ts} -0.04)
bfp fast_p 0 v=v(vcm)+v(fast_d)/2
bfn fast_n 0 v=v(vcm)-v(fast_d)/2
bsp slow_p 0 v=v(vcm)+v(slow_d)/2
bsn slow_n 0 v=v(vcm)-v(slow_d)/2
rfp fast_p inp_f 1k
rfn fast_n inn_f 1k
rsp slow_p inp_s 1k
rsn slow_n inn_s 1k

xfast vdd 0 pd vbn inp_f inn_f out_f comparator
xslow vdd 0 pd vbn inp_s inn_s out_s comparator
XCof out_f 0 cparasitic C=10f
XCos out_s 0 cparasitic C=10f

.save v(out_f) v(out_s) v(fast_p) v(fast_n) v(slow_p) v(slow_n) v(vcm)
.tran 0.5n {max(t0+ts, t_back+100n)}

.meas tran t_fast when v(out_f)='vdd/2' fall=1 td={t0}
.meas tran t_slow when v(out_s)='vdd/2' fall=1 td={t0}
.meas tran v_fast find par('v(fast_p)-v(fast_n)') when v(out_f)='vdd/2' fall=1 td={t0}
.meas tran v_slow find par('v(slow_p)-v(slow_n)') when v(out_s)='vdd/2' fall=1 td={t0}
.meas tran delay_ns param='(v_slow-v_fast)/(fast-slow)*1e9'
.meas tran threshold_mv param='(v_slow+slow*delay_ns*1e-9)*1e3'
.meas tran t_rise when v(out_f)='vdd/2' rise=1 td={t_back}
.meas tran rise_ns param='(t_rise-t_back)*1e9'
.meas tran vcm_v find v(vcm) at={t0}
.end
