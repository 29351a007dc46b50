gleam-stretch conversion after a long armed idle, with the summing-node drift of one refresh period preset
.include ../build/netlist/bias.spice
.include ../build/netlist/mirror.spice
.include ../build/netlist/steering.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/comparator.spice
.include bias_dac.inc

* TIMING
* The CMFB settles with reset held, the channel idles armed with the phases running, and the
* charge that the summing nodes lose over 50 us of idle is drawn from them in 50 ns. The phases
* freeze at the hit, and the charge lasts as long as the late end phase.
.param t_arm=400n t_release=460n t_drift=480n t_hit=620n t_charge=11.5n
.param t_run={t_hit+t_charge}
.param t_idle=50u cf=2p
.param tstop=1.6u
.param leak_on=1 conv_on=0 drift_p=0 drift_n=0


* LEAKAGE OF THE ARMED INTEGRATOR
* An armed, idle channel whose summing nodes are fed from its outputs through 1 GH, so that
* vleak_p and vleak_n carry the leakage of each summing node at the operating point. phi2 is
* closed, as it is for 3 of every 8 idle cycles, so that no refresh-capacitor plate floats.
.include channel_state.inc
vdd_leak vdd_leak 0 {leak_on*vdd}
vddd_leak vddd_leak 0 {leak_on*vddd}
xleak vdd_leak vddd_leak state ph2=1

* ONE CONVERSION, CONTROL LINES FROM THE BENCH
* Each control line leaves as a standard-cell output would: 100 ps edges behind 2 kOhm.
.subckt conversion vdd vddd loss_p=0 loss_n=0
viref viref_supply 0 {conv_on*vdd}
vdac dac_supply 0 {conv_on*vdd}
xdac iref viref_supply dac_supply bias_dac
vpd pd_source 0 0
rpd pd_source pd 2k
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {conv_on*vddd})
rarm arm_source arm 2k
vhit hit_source 0 pwl(0 0 {t_hit-50p} 0 {t_hit+50p} {conv_on*vddd} {t_hit+20n} {conv_on*vddd} {t_hit+20.1n} 0)
rhit hit_source hit 2k
vrun run_source 0 pwl(0 0 {t_run-50p} 0 {t_run+50p} {conv_on*vddd})
rrun run_source run 2k
vreset reset_source 0 pwl(0 {conv_on*vddd} {t_release} {conv_on*vddd} {t_release+100p} 0)
rreset reset_source reset 2k
vphi1 phi1_source 0 pulse(0 {conv_on*vddd} 0 100p 100p 18.65n 50n 12)
rphi1 phi1_source phi1 2k
vphi2 phi2_source 0 pulse(0 {conv_on*vddd} 25n 100p 100p 18.65n 50n 12)
rphi2 phi2_source phi2 2k

xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xmirror vdd 0 pd iref i1p i1n i2p i2n mirror
xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
xintegrator vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmfb cmfb reset phi1_gated phi2_gated integrator
xcomparator vdd 0 pd vbn outp outn cmp comparator
xwire_outp outp 0 cparasitic C=15f
xwire_outn outn 0 cparasitic C=15f
xwire_vcm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f

* Idle drift, drawn from each summing node in 50 ns
iloss_p sump 0 pwl(0 0 {t_drift} 0 {t_drift+1n} {loss_p/50n} {t_drift+50n} {loss_p/50n} {t_drift+51n} 0)
iloss_n sumn 0 pwl(0 0 {t_drift} 0 {t_drift+1n} {loss_n/50n} {t_drift+50n} {loss_n/50n} {t_drift+51n} 0)
.ends

vdd_conv vdd_conv 0 {conv_on*vdd}
vddd_conv vddd_conv 0 {conv_on*vddd}
xconv vdd_conv vddd_conv conversion loss_p={drift_p} loss_n={drift_n}

* RUNS
* The leakage comes from the operating point of xleak alone. The conversion then runs twice
* with xleak unpowered, without and with the preset drift.
.control
* The leakage includes the 0.6 pA that the shunt resistance of the simulator options draws at vcm.
op
let leak_p = i(v.xleak.vleak_p)
let leak_n = i(v.xleak.vleak_n)
let leak_p_pa = leak_p*1e12
let leak_n_pa = leak_n*1e12
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"

* Charge lost in 50 us, and the differential output drift that it would build on 2 pF
let loss_p = leak_p*50e-6
let loss_n = leak_n*50e-6
let drift_mv = (loss_n - loss_p)/2e-12*1e3
echo "drift_mv = $&drift_mv"
let half = v(vdd_leak)/2
setplot const
let keep_loss_p = op1.loss_p
let keep_loss_n = op1.loss_n
let keep_half = op1.half

alterparam leak_on = 0
alterparam conv_on = 1
reset
save v(xconv.cmp) v(xconv.run)
tran 0.2n 1.6u
meas tran run_clean when v(xconv.run)=$&const.keep_half rise=1
meas tran cross_clean when v(xconv.cmp)=$&const.keep_half fall=1 from=$&run_clean
let rundown_ns = (cross_clean - run_clean)*1e9
echo "rundown_ns = $&rundown_ns"
setplot const
let keep_clean = tran1.cross_clean
let keep_run = tran1.run_clean

alterparam drift_p = $&const.keep_loss_p
alterparam drift_n = $&const.keep_loss_n
reset
save v(xconv.cmp) v(xconv.run)
tran 0.2n 1.6u
meas tran cross_drift when v(xconv.cmp)=$&const.keep_half fall=1 from=$&const.keep_run

* The crossing's shift over the stretch factor is the hit-time error.
let error_ps = (cross_drift - const.keep_clean)/64*1e12
echo "error_ps = $&error_ps"
.endc
.end
