gleam-stretch power-down current, whole channel, controller clock running
.include ../build/netlist/interpolator.spice
.include controller.inc
.include bias_dac.inc

.param tclk=6.25n t0=2n

* SUPPLIES
* The controller and its clock buffer have their own supply, which is not counted.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}

* REFERENCE CURRENT
* The bias DAC stays on in power-down, so iref flows and is counted.
xdac iref viref_supply dac_supply bias_dac

* CLOCK, A STRAY HIT, CHIP CONTROL
vclk clk_source 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vhit hit_source 0 pwl(0 0 200n 0 200.1n {vddd} 220n {vddd} 220.1n 0)
rhit hit_source hit 2k
vrst rst_n 0 pwl(0 0 7.5n 0 7.6n {vddd})
vpdreq pd_req 0 {vddd}

* CHANNEL
xdut vdd 0 vddd iref hit hit_seen cmp pd arm run reset phi1 phi2 interpolator
xctl clk rst_n pd_req hit_seen cmp pd arm run reset phi1 phi2 mark valid overflow
+ c7 c6 c5 c4 c3 c2 c1 c0 vlogic controller_bench

.save i(vdd) i(vddd) i(viref) v(pd)
.tran 0.5n 500n

* MEASURES
.meas tran pd_level min v(pd) from=300n to=500n
.meas tran vdd_ua avg par('-i(vdd)*1e6') from=300n to=500n
.meas tran vddd_ua avg par('-i(vddd)*1e6') from=300n to=500n
.meas tran iref_ua avg par('-i(viref)*1e6') from=300n to=500n
.meas tran current_ua param='vdd_ua+vddd_ua+iref_ua'
.end
