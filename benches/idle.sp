gleam-stretch conversion after a long armed idle, with the summing-node drift of one refresh period preset
.include ../build/netlist/bias.spice
.include ../build/netlist/mirror.spice
.include ../build/netlist/steering.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/comparator.spice
.include bias_dac.inc

* TIMING
* The operating point is the armed, idle channel with phi2 closed. Reset is then held with the
* phases running so that the CMFB settles, the channel idles armed, and the charge that the
* summing nodes lose over 50 us of idle is drawn from them in 50 ns. The phases freeze at the
* hit, and the charge lasts as long as the late end phase.
.param t_hold=10n t_arm=400n t_release=460n t_hit=620n t_charge=11.5n
.param t_run={t_hit+t_charge}
.param drift_p=0 drift_n=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}
xdac iref viref_supply dac_supply bias_dac
* The DAC's gate line carries its wiring. Without a capacitor there, the first step of the
* transient failed on the drawn channel at typ.
cdac_gate xdac.gate 0 100f

* CONTROL LINES
* Each leaves as a standard-cell output would: 100 ps edges behind 2 kOhm. phi2 is closed until
* t_hold by a second source in series, so that no refresh-capacitor plate floats at the
* operating point.
vpd pd_source 0 0
rpd pd_source pd 2k
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vddd})
rarm arm_source arm 2k
vhit hit_source 0 pwl(0 0 {t_hit-50p} 0 {t_hit+50p} {vddd} {t_hit+20n} {vddd} {t_hit+20.1n} 0)
rhit hit_source hit 2k
vrun run_source 0 pwl(0 0 {t_run-50p} 0 {t_run+50p} {vddd})
rrun run_source run 2k
vreset reset_source 0 pwl(0 0 {t_hold} 0 {t_hold+100p} {vddd} {t_release} {vddd} {t_release+100p} 0)
rreset reset_source reset 2k
vphi1 phi1_source 0 pulse(0 {vddd} {t_hold} 100p 100p 18.65n 50n 12)
rphi1 phi1_source phi1 2k
vphi2 phi2_train 0 pulse(0 {vddd} {t_hold+25n} 100p 100p 18.65n 50n 12)
vphi2_hold phi2_source phi2_train pwl(0 {vddd} {t_hold} {vddd} {t_hold+100p} 0)
rphi2 phi2_source phi2 2k

* CHANNEL
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xmirror vdd 0 pd iref i1p i1n i2p i2n mirror
xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
xintegrator vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmfb cmfb reset phi1_gated phi2_gated integrator
xcomparator vdd 0 pd vbn outp outn cmp comparator
xwire_outp outp 0 cparasitic C=15f
xwire_outn outn 0 cparasitic C=15f
xwire_vcm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f

* LEAKAGE
* At the operating point, 1 GH paths join the outputs to the summing nodes and cmfb to its
* settled value, as in the stability bench, so that vleak_p and vleak_n carry the leakage of each
* summing node. In the transient each path keeps that current, which the preset drift below
* stands in for.
lsum_p outn feed_p 1G
vleak_p feed_p sump 0
lsum_n outp feed_n 1G
vleak_n feed_n sumn 0
lcm cmfb cm_settled 1G
bcm cm_settled 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(xintegrator.cmref)

* IDLE DRIFT
* Each summing node loses in 50 ns what its leakage takes in 50 us.
iloss_p sump 0 pwl(0 0 480n 0 481n {drift_p/50n} 530n {drift_p/50n} 531n 0)
iloss_n sumn 0 pwl(0 0 480n 0 481n {drift_n/50n} 530n {drift_n/50n} 531n 0)

* RUNS
* The conversion runs twice, without and with the drift of one 50 us refresh period.
.control
save v(cmp) v(run) i(vleak_p) i(vleak_n) v(vdd)
tran 0.2n 1.6u
let leak_p = i(vleak_p)
let leak_n = i(vleak_n)
let leak_p_pa = leak_p[0]*1e12
let leak_n_pa = leak_n[0]*1e12
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"

* Differential output drift that the leakage builds on 2 pF in 50 us
let loss_p = leak_p[0]*50e-6
let loss_n = leak_n[0]*50e-6
let drift_mv = (loss_n - loss_p)/2e-12*1e3
echo "drift_mv = $&drift_mv"

let vd = v(vdd)
let half = vd[0]/2
meas tran run_clean when v(run)=$&half rise=1
meas tran cross_clean when v(cmp)=$&half fall=1 from=$&run_clean
let rundown_ns = (cross_clean - run_clean)*1e9
echo "rundown_ns = $&rundown_ns"
setplot const
let keep_clean = tran1.cross_clean
let keep_run = tran1.run_clean
let keep_half = tran1.half
let keep_loss_p = tran1.loss_p
let keep_loss_n = tran1.loss_n

alterparam drift_p = $&const.keep_loss_p
alterparam drift_n = $&const.keep_loss_n
reset
save v(cmp) v(run)
tran 0.2n 1.6u
meas tran cross_drift when v(cmp)=$&const.keep_half fall=1 from=$&const.keep_run

* The crossing's shift over the stretch factor is the hit-time error.
let error_ps = (cross_drift - const.keep_clean)/64*1e12
echo "error_ps = $&error_ps"
.endc
.end
