gleam-stretch crossings of three hits of one interval on a settled channel, whole channel with the co-simulated controller
.include ../build/netlist/interpolator.spice
.include controller.inc
.include bias_dac.inc
.include settled_start.inc

* TIMING
* Three hits of one interval and one CMFB phase state (E2 a multiple of 8 cycles apart). The walk
* bench runs this deck twice, with hits of 0.3, 1 and 3 ns and with hits of 20 ns, and compares
* the two runs hit by hit, so that the channel's slow drift drops out.
.param tclk=6.25n t0=2n
.param n1=160 n2=320 n3=480
.param e2_1={t0+n1*tclk} e2_2={t0+n2*tclk} e2_3={t0+n3*tclk}
.param tint=8.652n
.param w1=0.3n w2=1n w3=3n
.param th1={e2_1-tint} th2={e2_2-tint} th3={e2_3-tint}
.param tstop={e2_3+0.7u}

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
* The width is taken between the 50% points of 100 ps edges.
vhit hit_source 0 pwl(0 0
+ {th1-50p} 0 {th1+50p} {vddd} {th1+w1-50p} {vddd} {th1+w1+50p} 0
+ {th2-50p} 0 {th2+50p} {vddd} {th2+w2-50p} {vddd} {th2+w2+50p} 0
+ {th3-50p} 0 {th3+50p} {vddd} {th3+w3-50p} {vddd} {th3+w3+50p} 0)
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

.save v(clk) v(hit) v(run) v(cmp) v(valid) v(code)
.tran 0.5n {tstop}

.include walk_measures.inc
.end
