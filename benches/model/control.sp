gleam-stretch model block run: delays of the controller's cells between the clock pin and the channel
.include ../../build/netlist/steering.spice
.include ../controller.inc

* TIMING
* The logic wakes 128 cycles after its reset, arms, and takes one hit at phase t_phase after an
* edge. cmp falls t_count later and the count stops.
.param tclk=6.25n t0=2n t_phase=3n
.param t_hit={t0+140*tclk+t_phase} t_count={t_hit+100n}
.param tstop={t_count+60n}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
vcm vcm 0 {vdd*0.46}

* CLOCK, HIT AND COMPARATOR LINES
* The comparator line leaves as the comparator's output inverter would, behind 2 kOhm.
vclk clk_source 0 pulse(0 {vddd} {t0-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vhit hit_source 0 pwl(0 0 {t_hit-50p} 0 {t_hit+50p} {vddd} {t_hit+20n} {vddd} {t_hit+20.1n} 0)
rhit hit_source hit 2k
vcmp cmp_source 0 pwl(0 {vdd} {t_count-50p} {vdd} {t_count+50p} 0)
rcmp cmp_source cmp 2k
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vddd})
vpdreq pd_req 0 0

* LOGIC AND ITS LOAD
* The steering cell loads pd, arm, run and the phases as in the channel; its current inputs and
* summing nodes sit at the common-mode voltage, where no current flows.
xctl clk rst_n pd_req hit_seen cmp pd arm run reset phi1 phi2 mark valid overflow
+ c7 c6 c5 c4 c3 c2 c1 c0 vlogic controller_bench
xsteering vdd vddd 0 pd hit arm run vcm vcm vcm vcm vcm vcm vcm hit_seen phi1 phi2 phi1_gated phi2_gated steering
creset reset 0 20f
cphi1 phi1_gated 0 10f
cphi2 phi2_gated 0 10f

.save v(clk) v(hit) v(hit_seen) v(cmp) v(run) v(xctl.clk_buf) v(xctl.hit_buf) v(xctl.cmp_buf)
.tran 0.1n {tstop}

* The logic's inputs cross the bridge thresholds, 0.55 vddd rising and 0.45 vddd falling, and
* the bridge adds 10 ps.
.meas tran edge_clk when v(clk)={vddd/2} rise=1 from={t_hit}
.meas tran buffered_clk when v(xctl.clk_buf)={0.55*vddd} rise=1 from={t_hit}
.meas tran clk_in_ps param='(buffered_clk-edge_clk)*1e12+10'
.meas tran seen when v(hit_seen)={vddd/2} rise=1
.meas tran buffered_seen when v(xctl.hit_buf)={0.55*vddd} rise=1
.meas tran hit_in_ps param='(buffered_seen-seen)*1e12+10'
.meas tran cmp_fall when v(cmp)={vdd/2} fall=1
.meas tran buffered_cmp when v(xctl.cmp_buf)={0.45*vddd} fall=1
.meas tran cmp_in_ps param='(buffered_cmp-cmp_fall)*1e12+10'

* run rises at E2, the second edge after the hit
.meas tran edge_e2 when v(clk)={vddd/2} rise=2 from={t_hit}
.meas tran run_rise when v(run)={vddd/2} rise=1
.meas tran out_ps param='(run_rise-edge_e2)*1e12-clk_in_ps'

* WINDOW EDGE
* A hit is caught at an edge when it reaches the logic's first flop before that edge does, so
* the window of accepted intervals starts window_ps after one clock period. Both paths are timed
* from their pins to the crossing that the input bridge sees, with the loads of the channel.
.meas tran hit_pin when v(hit)={vddd/2} rise=1
.meas tran hit_path_ps param='(buffered_seen-hit_pin)*1e12+10'
.meas tran window_ps param='hit_path_ps-clk_in_ps'
.end
