gleam-stretch conversion of five hits on a settled channel, whole channel with the co-simulated controller
.include ../build/netlist/interpolator.spice
.include controller.inc
.include bias_dac.inc
.include settled_start.inc

* TIMING
* The clock's rising edges cross half supply at t0 + n*tclk. E2 of hit k is edge n_k. The CMFB
* phase counter repeats every 8 cycles, so the first four charges see phi2 closed, phi1 rising at
* E1, phi1 closed, and phi1 opening at E1. The fifth repeats the first hit's interval and phase
* state 4 us later, which gives the drift of the crossing offset.
.param tclk=6.25n t0=2n
.param n1=160 n2=322 n3=484 n4=645 n5=800
.param e2_1={t0+n1*tclk} e2_2={t0+n2*tclk} e2_3={t0+n3*tclk} e2_4={t0+n4*tclk} e2_5={t0+n5*tclk}

* End phases 1 ns inside the range, interior ones near a third and two thirds of the span. The
* hits are not in the order of their intervals, so that a slow drift cannot pass for a gain.
* The small offsets put each typical comparator crossing mid-way between clock edges.
.param tint_early=7.277n tint_lower=8.652n tint_upper=10.121n tint_late=11.492n
* Hit k charges for tc_k and starts at th_k.
.param tc1={tint_lower} tc2={tint_early} tc3={tint_late} tc4={tint_upper} tc5={tint_lower}
.param th1={e2_1-tc1} th2={e2_2-tc2} th3={e2_3-tc3} th4={e2_4-tc4} th5={e2_5-tc5}
.param tstop={e2_5+0.8u}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}

* REFERENCE CURRENT
xdac iref viref_supply dac_supply bias_dac

* CLOCK AND HIT
vclk clk_source 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vhit hit_source 0 pwl(0 0 {th1-50p} 0 {th1+50p} {vddd} {th1+20n} {vddd} {th1+20.1n} 0
+ {th2-50p} 0 {th2+50p} {vddd} {th2+20n} {vddd} {th2+20.1n} 0
+ {th3-50p} 0 {th3+50p} {vddd} {th3+20n} {vddd} {th3+20.1n} 0
+ {th4-50p} 0 {th4+50p} {vddd} {th4+20n} {vddd} {th4+20.1n} 0
+ {th5-50p} 0 {th5+50p} {vddd} {th5+20n} {vddd} {th5+20.1n} 0)
rhit hit_source hit 2k
* rst_n is released before the first clock edge, so the logic leaves its reset synchroniser
* at the second edge and acts from the third, as the placement of the hits assumes.
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vddd})
vpdreq pd_req 0 0

* CHANNEL
* The channel never powers down. Its pd pin is held low as a standard-cell output would hold
* it, so the transient starts from the armed channel's converged operating point, and the
* controller's pd output drives only a load.
vpd_hold pd_hold 0 0
rpd_hold pd_hold pd 2k
cpd_logic pd_logic 0 10f
xdut vdd 0 vddd iref hit hit_seen cmp pd arm run reset phi1 phi2 interpolator
xctl clk rst_n pd_req hit_seen cmp pd_logic arm run reset phi1 phi2 mark valid overflow
+ c7 c6 c5 c4 c3 c2 c1 c0 vlogic controller_bench

* Every controller output is low at the operating point, so reset and the CMFB phases are open.
xsettle xdut.outp xdut.outn xdut.sump xdut.sumn xdut.cmfb xdut.vcm xdut.xintegrator.cmref settled_start

* Code lines as one number, read as valid falls
bcode code 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7))/{vddd}

.save v(clk) v(hit) v(run) v(cmp) v(reset) v(arm) v(valid) v(code) v(xctl.clk_buf) v(xctl.cmp_buf)
+ v(xdut.outp) v(xdut.outn) i(vdd) i(vddd) i(viref)
.tran 0.5n {tstop}

.include conversion_codes.inc

.include conversion_power.inc
.end
