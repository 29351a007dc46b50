gleam-stretch wake-up, whole channel: a hit 1 us after power-down release against a settled hit
.include ../build/netlist/interpolator.spice
.include controller.inc
.include bias_dac.inc

* TIMING
* pd_req falls at trel, mid-way between two clock edges. Both hits share one phase, E2 at edges na and nb.
.param tclk=6.25n t0=2n
.param trel=305.1n
.param na=208 nb=688
.param e2_a={t0+na*tclk} e2_b={t0+nb*tclk}
.param tint=9.337n
.param tha={e2_a-tint} thb={e2_b-tint}
.param tstop={e2_b+1.0u}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}

* REFERENCE CURRENT
xdac iref viref_supply dac_supply bias_dac

* CLOCK, HITS, CHIP CONTROL
vclk clk_source 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vhit hit_source 0 pwl(0 0 {tha-50p} 0 {tha+50p} {vddd} {tha+20n} {vddd} {tha+20.1n} 0
+ {thb-50p} 0 {thb+50p} {vddd} {thb+20n} {vddd} {thb+20.1n} 0)
rhit hit_source hit 2k
vrst rst_n 0 pwl(0 0 7.5n 0 7.6n {vddd})
vpdreq pd_req 0 pwl(0 {vddd} {trel} {vddd} {trel+0.1n} 0)

* CHANNEL
xdut vdd 0 vddd iref hit hit_seen cmp pd arm run reset phi1 phi2 interpolator
xctl clk rst_n pd_req hit_seen cmp pd arm run reset phi1 phi2 mark valid overflow
+ c7 c6 c5 c4 c3 c2 c1 c0 vlogic controller_bench

* Code lines as one number, read as valid falls
bcode code 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7))/{vddd}

.save v(hit) v(clk) v(run) v(cmp) v(reset) v(valid) v(code)
+ v(xdut.outp) v(xdut.outn) v(xdut.vcm)
.tran 0.5n {tstop}

* MEASURES
.meas tran run_a when v(run)={vddd/2} rise=1 from={e2_a} to={e2_a+tclk/2}
.meas tran run_b when v(run)={vddd/2} rise=1 from={e2_b} to={e2_b+tclk/2}
.meas tran code_wake find v(code) when v(valid)={vddd/2} fall=1
.meas tran code_settled find v(code) when v(valid)={vddd/2} fall=2
.meas tran code_error_lsb param='code_wake-code_settled+0*run_a+0*run_b'

* The same difference before quantisation, from the comparator crossings
.meas tran cross_a when v(cmp)={vdd/2} fall=1 from={e2_a} to={e2_a+900n}
.meas tran cross_b when v(cmp)={vdd/2} fall=1 from={e2_b} to={e2_b+900n}
.meas tran crossing_error_lsb param='(cross_a-e2_a-cross_b+e2_b)/tclk'

* Common mode and reset residual at wake-up
.meas tran vcm_700ns find v(xdut.vcm) at={trel+700n}
.meas tran vcm_settled find v(xdut.vcm) at={e2_b-100n}
.meas tran vcm_error_mv param='(vcm_700ns-vcm_settled)*1e3'
.meas tran residual_wake_mv find par('(v(xdut.outp)-v(xdut.outn))*1e3') when v(reset)={vdd/2} fall=1 from={trel}
.end
