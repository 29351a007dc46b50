gleam-stretch wake-up, whole channel: one hit 1 us after power-down release, on the woken channel or on the same channel held awake
.include ../build/netlist/interpolator.spice
.include controller.inc
.include bias_dac.inc
.include settled_start.inc

* TIMING
* pd_req falls at trel, mid-way between two clock edges, and the hit's E2 is edge na.
.param tclk=6.25n t0=2n
.param trel=305.1n
.param na=208
.param e2_a={t0+na*tclk}
.param tint=9.337n
.param tha={e2_a-tint}
* The code (110 counts) is valid about 0.71 us after E2.
.param tstop={e2_a+0.8u}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}

* REFERENCE CURRENT
xdac iref viref_supply dac_supply bias_dac

* CLOCK, HIT, CHIP CONTROL
vclk clk_source 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vhit hit_source 0 pwl(0 0 {tha-50p} 0 {tha+50p} {vddd} {tha+20n} {vddd} {tha+20.1n} 0)
rhit hit_source hit 2k
* The chip's reset pulses rst_n low after the start, so that pd rises once the transient runs
* rather than at its first instant.
vrst rst_n 0 pwl(0 {vddd} 1n {vddd} 1.1n 0 7.5n 0 7.6n {vddd})
vpdreq pd_req 0 pwl(0 {vddd} {trel} {vddd} {trel+0.1n} 0)

* CHANNEL
* The deck runs twice, side by side. Woken, the controller's pd reaches the channel, which starts
* awake at the operating point (every controller output is low there), powers down as the chip's
* reset asserts pd, and wakes at trel. Settled, the pd pin is held low instead, as by a
* standard-cell output, so the same channel never powers down and converts the same hit.
.param from_logic=2k
.param held=1e12
xdut vdd 0 vddd iref hit hit_seen cmp pd arm run reset phi1 phi2 interpolator
xctl clk rst_n pd_req hit_seen cmp pd_logic arm run reset phi1 phi2 mark valid overflow
+ c7 c6 c5 c4 c3 c2 c1 c0 vlogic controller_bench
rpd_logic pd_logic pd {from_logic}
cpd_logic pd_logic 0 10f
vpd_hold pd_hold 0 0
rpd_hold pd_hold pd {held}

* Every controller output is low at the operating point, so reset and the CMFB phases are open.
xsettle xdut.outp xdut.outn xdut.sump xdut.sumn xdut.cmfb xdut.vcm xdut.xintegrator.cmref settled_start

* Code lines as one number, read as valid falls
bcode code 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7))/{vddd}

.save v(hit) v(run) v(cmp) v(reset) v(valid) v(code) v(pd) v(xdut.outp) v(xdut.outn) v(xdut.vcm)
.tran 0.5n {tstop}

* MEASURES
.meas tran run_a when v(run)={vddd/2} rise=1 from={e2_a} to={e2_a+tclk/2}
.meas tran code_a find v(code) when v(valid)={vddd/2} fall=1 from={e2_a}
.meas tran cross_a when v(cmp)={vdd/2} fall=1 from={e2_a} to={e2_a+900n}
.meas tran cross_a_lsb param='(cross_a-e2_a)/tclk+0*run_a'
.meas tran pd_before_release find v(pd) at={trel-10n}
.meas tran vcm_700ns find v(xdut.vcm) at={trel+700n}
.meas tran residual_wake_mv find par('(v(xdut.outp)-v(xdut.outn))*1e3') when v(reset)={vdd/2} fall=1 from={trel}
.end
