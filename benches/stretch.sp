gleam-stretch stretch factor, mirror, steering and integrator with the steering driven by the bench
.include ../build/netlist/bias.spice
.include ../build/netlist/mirror.spice
.include ../build/netlist/steering.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/comparator.spice
.include bias_dac.inc
.include settled_start.inc

* TIMING
* The CMFB settles with reset held and four phase periods running from the operating point,
* then the phases freeze low as in a conversion. The rundown is averaged over 280 ns.
.param t_arm=150n t_release=210n t_hit=230n t_charge=12n
.param t_run={t_hit+t_charge}
.param tstop={t_run+310n}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}

* REFERENCE CURRENT
xdac iref viref_supply dac_supply bias_dac

* CONTROL LINES
* Each leaves as a standard-cell output would: 100 ps edges behind 2 kOhm.
vpd pd_source 0 0
rpd pd_source pd 2k
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vddd})
rarm arm_source arm 2k
vhit hit_source 0 pwl(0 0 {t_hit-50p} 0 {t_hit+50p} {vddd} {t_hit+20n} {vddd} {t_hit+20.1n} 0)
rhit hit_source hit 2k
vrun run_source 0 pwl(0 0 {t_run-50p} 0 {t_run+50p} {vddd})
rrun run_source run 2k
vreset reset_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+100p} 0)
rreset reset_source reset 2k
vphi1 phi1_source 0 pulse(0 {vddd} 0 100p 100p 18.65n 50n 4)
rphi1 phi1_source phi1 2k
vphi2 phi2_source 0 pulse(0 {vddd} 25n 100p 100p 18.65n 50n 4)
rphi2 phi2_source phi2 2k

* CHANNEL
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xmirror vdd 0 pd iref i1p_source i1n_source i2p_source i2n_source mirror
xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering

* AMMETERS
* Each source current is read on its way to the steering switches, at the drain voltage that
* the summing node gives it.
vmeter_i1p i1p_source i1p 0
vmeter_i1n i1n i1n_source 0
vmeter_i2p i2p_source i2p 0
vmeter_i2n i2n i2n_source 0
xintegrator vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmfb cmfb reset phi1_gated phi2_gated integrator
xcomparator vdd 0 pd vbn outp outn cmp comparator

* The phases start open at the operating point.
xsettle outp outn sump sumn cmfb vcm xintegrator.cmref settled_start

* WIRE LOADS AND SYNCHRONISER INPUT
xwire_outp outp 0 cparasitic C=15f
xwire_outn outn 0 cparasitic C=15f
xwire_vcm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f

.save v(outp) v(outn) i(vmeter_i1p) i(vmeter_i1n) i(vmeter_i2p) i(vmeter_i2n)
.tran 0.2n {tstop}

* MEASURES
* The factor is the ratio of the currents that the summing nodes receive, each averaged while it
* flows into them, clear of the switching edges.
.meas tran charge_ua avg par('(i(vmeter_i1p)+i(vmeter_i1n))*1e6') from={t_hit+3n} to={t_run-1n}
.meas tran rundown_ua avg par('(i(vmeter_i2p)+i(vmeter_i2n))*1e6') from={t_run+20n} to={tstop-10n}
.meas tran factor param='charge_ua/rundown_ua'

* The same ratio from the output slopes. In a 12 ns charge the OTA has not yet settled to the
* 20 uA step, so this reads low at slow_cold while the charge itself is kept.
.meas tran charge_a_p find v(outp) at={t_hit+6n}
.meas tran charge_a_n find v(outn) at={t_hit+6n}
.meas tran charge_b_p find v(outp) at={t_run-1n}
.meas tran charge_b_n find v(outn) at={t_run-1n}
.meas tran rundown_a_p find v(outp) at={t_run+50n}
.meas tran rundown_a_n find v(outn) at={t_run+50n}
.meas tran rundown_b_p find v(outp) at={tstop-10n}
.meas tran rundown_b_n find v(outn) at={tstop-10n}
.meas tran slope_charge param='(charge_b_p-charge_b_n-charge_a_p+charge_a_n)/(t_charge-7n)'
.meas tran slope_rundown param='(rundown_b_p-rundown_b_n-rundown_a_p+rundown_a_n)/(tstop-10n-t_run-50n)'
.meas tran slope_factor param='-slope_charge/slope_rundown'
.end
