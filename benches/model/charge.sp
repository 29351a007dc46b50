gleam-stretch model block run: charge kept by the integrator, rundown slope, reset and hit path
.include ../../build/netlist/bias.spice
.include ../../build/netlist/mirror.spice
.include ../../build/netlist/steering.spice
.include ../../build/netlist/integrator.spice
.include ../../build/netlist/comparator.spice
.include ../bias_dac.inc
.include ../settled_start.inc

* TIMING
* The channel never powers down, so it starts from its converged operating point with the mirror's
* filtered gate lines settled. Reset is held with the phases running for 128 cycles, as after the
* controller's wake. A first charge of 12.4 ns runs down for t_slope, which times the rundown over
* the whole range; five charges follow, of t1 to t5, each run down for t_hold only. Each ends as
* the controller ends one: arm falls, run falls a cycle later as reset closes, and reset opens
* with arm rising 16 cycles after that.
* Every hit comes t_quiet into the 50 ns pattern of the CMFB phases, 15 ns after phi2 closed. An
* output read within a few nanoseconds of a phase edge carries that edge's passing kick, which
* the conversion bench's hits, a microsecond after reset, never see at their start.
.param t_arm=814.5n t_release=814.5n tclk=6.25n t_reset=100n t_gap=50n tphase=50n t_quiet=40n
.param t_ref=30n t_slope=900n t_hold=80n t_fall=40n
.param t0=12.4n t1=6.4n t2=7.9n t3=9.4n t4=10.9n t5=12.4n
.param h0=990n r0={h0+t0} f0={r0+t_ref+t_slope+10n} g0={f0+tclk+t_reset}
.param h1={ceil((g0+t_gap-t_quiet)/tphase)*tphase+t_quiet} r1={h1+t1} f1={r1+t_hold} g1={f1+tclk+t_reset}
.param h2={ceil((g1+t_gap-t_quiet)/tphase)*tphase+t_quiet} r2={h2+t2} f2={r2+t_hold} g2={f2+tclk+t_reset}
.param h3={ceil((g2+t_gap-t_quiet)/tphase)*tphase+t_quiet} r3={h3+t3} f3={r3+t_hold} g3={f3+tclk+t_reset}
.param h4={ceil((g3+t_gap-t_quiet)/tphase)*tphase+t_quiet} r4={h4+t4} f4={r4+t_hold} g4={f4+tclk+t_reset}
.param h5={ceil((g4+t_gap-t_quiet)/tphase)*tphase+t_quiet} r5={h5+t5} f5={r5+t_hold} g5={f5+tclk+t_reset}
.param tstop={g5+10n}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}
xdac iref viref_supply dac_supply bias_dac

* CONTROL LINES
* Each leaves as a standard-cell output would: 100 ps edges behind 2 kOhm.
vpd pd_source 0 0
rpd pd_source pd 2k
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vddd}
+ {f0} {vddd} {f0+100p} 0 {g0} 0 {g0+100p} {vddd}
+ {f1} {vddd} {f1+100p} 0 {g1} 0 {g1+100p} {vddd}
+ {f2} {vddd} {f2+100p} 0 {g2} 0 {g2+100p} {vddd}
+ {f3} {vddd} {f3+100p} 0 {g3} 0 {g3+100p} {vddd}
+ {f4} {vddd} {f4+100p} 0 {g4} 0 {g4+100p} {vddd}
+ {f5} {vddd} {f5+100p} 0)
rarm arm_source arm 2k
vhit hit_source 0 pwl(0 0
+ {h0-50p} 0 {h0+50p} {vddd} {h0+20n} {vddd} {h0+20.1n} 0
+ {h1-50p} 0 {h1+50p} {vddd} {h1+20n} {vddd} {h1+20.1n} 0
+ {h2-50p} 0 {h2+50p} {vddd} {h2+20n} {vddd} {h2+20.1n} 0
+ {h3-50p} 0 {h3+50p} {vddd} {h3+20n} {vddd} {h3+20.1n} 0
+ {h4-50p} 0 {h4+50p} {vddd} {h4+20n} {vddd} {h4+20.1n} 0
+ {h5-50p} 0 {h5+50p} {vddd} {h5+20n} {vddd} {h5+20.1n} 0)
rhit hit_source hit 2k
vrun run_source 0 pwl(0 0
+ {r0-50p} 0 {r0+50p} {vddd} {f0+tclk-50p} {vddd} {f0+tclk+50p} 0
+ {r1-50p} 0 {r1+50p} {vddd} {f1+tclk-50p} {vddd} {f1+tclk+50p} 0
+ {r2-50p} 0 {r2+50p} {vddd} {f2+tclk-50p} {vddd} {f2+tclk+50p} 0
+ {r3-50p} 0 {r3+50p} {vddd} {f3+tclk-50p} {vddd} {f3+tclk+50p} 0
+ {r4-50p} 0 {r4+50p} {vddd} {f4+tclk-50p} {vddd} {f4+tclk+50p} 0
+ {r5-50p} 0 {r5+50p} {vddd} {f5+tclk-50p} {vddd} {f5+tclk+50p} 0)
rrun run_source run 2k
vreset reset_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+100p} 0
+ {f0+tclk} 0 {f0+tclk+100p} {vddd} {g0} {vddd} {g0+100p} 0
+ {f1+tclk} 0 {f1+tclk+100p} {vddd} {g1} {vddd} {g1+100p} 0
+ {f2+tclk} 0 {f2+tclk+100p} {vddd} {g2} {vddd} {g2+100p} 0
+ {f3+tclk} 0 {f3+tclk+100p} {vddd} {g3} {vddd} {g3+100p} 0
+ {f4+tclk} 0 {f4+tclk+100p} {vddd} {g4} {vddd} {g4+100p} 0
+ {f5+tclk} 0 {f5+tclk+100p} {vddd})
rreset reset_source reset 2k
* The phases run while the channel is armed and idle, and stop at the hit until reset opens,
* as the controller runs them.
vphi1_train phi1_train 0 pulse(0 {vddd} 0 100p 100p 18.65n 50n)
vphi2_train phi2_train 0 pulse(0 {vddd} 25n 100p 100p 18.65n 50n)
vphase_gate phase_gate 0 pwl(0 1 {h0} 1 {h0+100p} 0
+ {g0} 0 {g0+100p} 1 {h1} 1 {h1+100p} 0
+ {g1} 0 {g1+100p} 1 {h2} 1 {h2+100p} 0
+ {g2} 0 {g2+100p} 1 {h3} 1 {h3+100p} 0
+ {g3} 0 {g3+100p} 1 {h4} 1 {h4+100p} 0
+ {g4} 0 {g4+100p} 1 {h5} 1 {h5+100p} 0)
bphi1 phi1_source 0 v=v(phi1_train)*v(phase_gate)
bphi2 phi2_source 0 v=v(phi2_train)*v(phase_gate)
rphi1 phi1_source phi1 2k
rphi2 phi2_source phi2 2k

* CHANNEL AND SYNCHRONISER INPUT
.include channel.inc
chit_seen hit_seen 0 10f
ccmp cmp 0 10f

.save v(outp) v(outn) v(hit) v(run) v(arm) v(reset) v(hit_seen) v(cmp) i(vmeter_i1p) i(vmeter_i1n) i(vmeter_i2p) i(vmeter_i2n)
.tran 0.5n {tstop}

* HIT PATH
.meas tran hit_0 when v(hit)={vddd/2} rise=1
.meas tran seen_0 when v(hit_seen)={vddd/2} rise=1
.meas tran arm_fall_0 when v(arm)={vddd/2} fall=1
.meas tran unseen_0 when v(hit_seen)={vddd/2} fall=1
.meas tran seen_ps param='(seen_0-hit_0)*1e12'
.meas tran unseen_ps param='(unseen_0-arm_fall_0)*1e12'

* RUNDOWN
* The drop of the differential output from t_ref after run, every 100 ns of the first rundown
.meas tran run_0 when v(run)={vddd/2} rise=1
.meas tran ref_0_ns param='(r0+t_ref-run_0)*1e9'
.meas tran peak_0 find par('v(outp)-v(outn)') at={r0+t_ref}
.meas tran level_1 find par('v(outp)-v(outn)') at={r0+t_ref+100n}
.meas tran level_2 find par('v(outp)-v(outn)') at={r0+t_ref+200n}
.meas tran level_3 find par('v(outp)-v(outn)') at={r0+t_ref+300n}
.meas tran level_4 find par('v(outp)-v(outn)') at={r0+t_ref+400n}
.meas tran level_5 find par('v(outp)-v(outn)') at={r0+t_ref+500n}
.meas tran level_6 find par('v(outp)-v(outn)') at={r0+t_ref+600n}
.meas tran level_7 find par('v(outp)-v(outn)') at={r0+t_ref+700n}
.meas tran level_8 find par('v(outp)-v(outn)') at={r0+t_ref+800n}
.meas tran level_9 find par('v(outp)-v(outn)') at={r0+t_ref+900n}
.meas tran drop_1_v param='peak_0-level_1'
.meas tran drop_2_v param='peak_0-level_2'
.meas tran drop_3_v param='peak_0-level_3'
.meas tran drop_4_v param='peak_0-level_4'
.meas tran drop_5_v param='peak_0-level_5'
.meas tran drop_6_v param='peak_0-level_6'
.meas tran drop_7_v param='peak_0-level_7'
.meas tran drop_8_v param='peak_0-level_8'
.meas tran drop_9_v param='peak_0-level_9'
.meas tran charge_ua avg par('(i(vmeter_i1p)+i(vmeter_i1n))*1e6') from={h0+3n} to={r0-1n}
.meas tran rundown_ua avg par('(i(vmeter_i2p)+i(vmeter_i2n))*1e6') from={r0+t_ref} to={r0+t_ref+t_slope}
.meas tran current_ratio param='charge_ua/rundown_ua'

* CHARGES
* Each interval runs from the hit pin to the run pin; the kept charge is the differential output
* t_ref after the run source's edge, less its level 2 ns before the hit. The fall of each rundown
* over its first t_fall shows that the currents stay put through the run.
.meas tran hit_1 when v(hit)={vddd/2} rise=2
.meas tran hit_2 when v(hit)={vddd/2} rise=3
.meas tran hit_3 when v(hit)={vddd/2} rise=4
.meas tran hit_4 when v(hit)={vddd/2} rise=5
.meas tran hit_5 when v(hit)={vddd/2} rise=6
.meas tran run_1 when v(run)={vddd/2} rise=2
.meas tran run_2 when v(run)={vddd/2} rise=3
.meas tran run_3 when v(run)={vddd/2} rise=4
.meas tran run_4 when v(run)={vddd/2} rise=5
.meas tran run_5 when v(run)={vddd/2} rise=6
.meas tran charge_1_ns param='(run_1-hit_1)*1e9'
.meas tran charge_2_ns param='(run_2-hit_2)*1e9'
.meas tran charge_3_ns param='(run_3-hit_3)*1e9'
.meas tran charge_4_ns param='(run_4-hit_4)*1e9'
.meas tran charge_5_ns param='(run_5-hit_5)*1e9'
.meas tran ref_1_ns param='(r1+t_ref-run_1)*1e9'
.meas tran ref_2_ns param='(r2+t_ref-run_2)*1e9'
.meas tran ref_3_ns param='(r3+t_ref-run_3)*1e9'
.meas tran ref_4_ns param='(r4+t_ref-run_4)*1e9'
.meas tran ref_5_ns param='(r5+t_ref-run_5)*1e9'
.meas tran pre_1 find par('v(outp)-v(outn)') at={h1-2n}
.meas tran pre_2 find par('v(outp)-v(outn)') at={h2-2n}
.meas tran pre_3 find par('v(outp)-v(outn)') at={h3-2n}
.meas tran pre_4 find par('v(outp)-v(outn)') at={h4-2n}
.meas tran pre_5 find par('v(outp)-v(outn)') at={h5-2n}
.meas tran peak_1 find par('v(outp)-v(outn)') at={r1+t_ref}
.meas tran peak_2 find par('v(outp)-v(outn)') at={r2+t_ref}
.meas tran peak_3 find par('v(outp)-v(outn)') at={r3+t_ref}
.meas tran peak_4 find par('v(outp)-v(outn)') at={r4+t_ref}
.meas tran peak_5 find par('v(outp)-v(outn)') at={r5+t_ref}
.meas tran kept_1_v param='peak_1-pre_1'
.meas tran kept_2_v param='peak_2-pre_2'
.meas tran kept_3_v param='peak_3-pre_3'
.meas tran kept_4_v param='peak_4-pre_4'
.meas tran kept_5_v param='peak_5-pre_5'

.meas tran after_0 find par('v(outp)-v(outn)') at={r0+t_ref+t_fall}
.meas tran after_1 find par('v(outp)-v(outn)') at={r1+t_ref+t_fall}
.meas tran after_2 find par('v(outp)-v(outn)') at={r2+t_ref+t_fall}
.meas tran after_3 find par('v(outp)-v(outn)') at={r3+t_ref+t_fall}
.meas tran after_4 find par('v(outp)-v(outn)') at={r4+t_ref+t_fall}
.meas tran after_5 find par('v(outp)-v(outn)') at={r5+t_ref+t_fall}
.meas tran fall_0_v param='peak_0-after_0'
.meas tran fall_1_v param='peak_1-after_1'
.meas tran fall_2_v param='peak_2-after_2'
.meas tran fall_3_v param='peak_3-after_3'
.meas tran fall_4_v param='peak_4-after_4'
.meas tran fall_5_v param='peak_5-after_5'

* RESET
* The output as reset closes, and 2 ns before the next hit, after reset has opened and its
* switches have injected their charge
.meas tran closed_1 find par('v(outp)-v(outn)') at={f1+tclk}
.meas tran closed_2 find par('v(outp)-v(outn)') at={f2+tclk}
.meas tran closed_3 find par('v(outp)-v(outn)') at={f3+tclk}
.meas tran closed_4 find par('v(outp)-v(outn)') at={f4+tclk}
.meas tran reset_ns param='t_reset*1e9'

* COMPARATOR IN PLACE
* The first rundown's crossing at the channel's own common mode, and cmp back high after reset closes
.meas tran cmp_0 when v(cmp)={vdd/2} fall=1 from={r0}
.meas tran cmp_0_ns param='(cmp_0-run_0)*1e9'
.meas tran reset_0 when v(reset)={vddd/2} rise=1 from={r0}
.meas tran cmp_up_0 when v(cmp)={vdd/2} rise=1 from={f0+tclk}
.meas tran cmp_rise_ns param='(cmp_up_0-reset_0)*1e9'
.end
