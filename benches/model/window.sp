gleam-stretch model block run: the clock edge that ends the charge of a hit just inside each end of the window
.include ../../build/netlist/bias.spice
.include ../../build/netlist/mirror.spice
.include ../../build/netlist/steering.spice
.include ../../build/netlist/integrator.spice
.include ../../build/netlist/comparator.spice
.include ../controller.inc
.include ../bias_dac.inc
.include ../settled_start.inc

* TIMING
* The clock's rising edges cross half supply at t0 + n*tclk, and the charge of hit k is meant to
* end at edge n_k. The agreement bench sets tint_lower and tint_upper a margin inside the model's
* window at the corner. The second hit comes late enough to be converted even when the first is
* caught an edge late and runs down for a whole period more, and the run stops once the second
* charge has ended.
.param tclk=6.25n t0=2n n1=150 n2=320
.param tint_lower=6.9n
.param tint_upper=13.1n
.param e2_1={t0+n1*tclk} e2_2={t0+n2*tclk}
.param th1={e2_1-tint_lower} th2={e2_2-tint_upper}
.param tstop={e2_2+20n}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}
xdac iref viref_supply dac_supply bias_dac

* CLOCK, HIT AND RESET
vclk clk_source 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vhit hit_source 0 pwl(0 0 {th1-50p} 0 {th1+50p} {vddd} {th1+20n} {vddd} {th1+20.1n} 0
+ {th2-50p} 0 {th2+50p} {vddd} {th2+20n} {vddd} {th2+20.1n} 0)
rhit hit_source hit 2k
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vddd})
vpdreq pd_req 0 0

* CHANNEL
* pd is held low from the operating point on, as in the conversion bench, and the controller's
* own pd line ends in its output resistor.
vpd pd_source 0 0
rpd pd_source pd 2k
.include channel.inc
xctl clk rst_n pd_req hit_seen cmp pd_logic arm run reset phi1 phi2 mark valid overflow
+ c7 c6 c5 c4 c3 c2 c1 c0 vlogic controller_bench

.save v(clk) v(hit) v(run)
.tran 0.5n {tstop}

* ASSIGNED EDGES
* The interval of each hit to its intended edge, and the delay of run after that edge in clock
* periods: a fraction of a period when the charge ends there, one period more or less when it
* ends at the next or the previous edge.
.meas tran hit_1 when v(hit)={vddd/2} rise=1
.meas tran hit_2 when v(hit)={vddd/2} rise=2
.meas tran edge_1 when v(clk)={vddd/2} rise=1 from={e2_1-1n} to={e2_1+1n}
.meas tran edge_2 when v(clk)={vddd/2} rise=1 from={e2_2-1n} to={e2_2+1n}
.meas tran tint_1_ns param='(edge_1-hit_1)*1e9'
.meas tran tint_2_ns param='(edge_2-hit_2)*1e9'
.meas tran run_1 when v(run)={vddd/2} rise=1
.meas tran run_2 when v(run)={vddd/2} rise=2
.meas tran lag_1 param='(run_1-edge_1)/tclk'
.meas tran lag_2 param='(run_2-edge_2)/tclk'
.end
