integrator reset residual after a full-scale charge
.include ../../build/netlist/bias.spice
.include ../../build/netlist/mirror.spice
.include ../../build/netlist/steering.spice
.include ../../build/netlist/integrator.spice
.include ../../build/netlist/comparator.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vint vdd_int 0 {vdd}

* CHANNEL
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
iref_dac vdd iref_res 1.25u
rref iref_res iref 100k
xmirror vdd 0 pd iref i1p i1n i2p i2n mirror
xsteer vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
xint vdd_int 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmfb cmfb reset phi1_gated phi2_gated integrator
xcmp vdd 0 pd vbn outp outn cmp comparator
xwire_p outp 0 cparasitic C=15f
xwire_n outn 0 cparasitic C=15f
xwire_cm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f
ccmp cmp 0 10f

* CONTROLLER
* Reset and the phases settle the channel for 600 ns, a 12.5 ns charge leaves 0.25 V across the outputs,
* then reset is held from 680 ns, 100 ns to the residual and on to 1100 ns for the settled value.
vpd pd_src 0 0
rpd pd_src pd 2k
vreset reset_src 0 pwl(0 {vdd} 620n {vdd} 620.10n 0 680n 0 680.10n {vdd})
rreset reset_src reset 2k
varm arm_src 0 pwl(0 0 620n 0 620.10n {vddd} 680n {vddd} 680.10n 0)
rarm arm_src arm 2k
vhit hit_src 0 pwl(0 0 650n 0 650.10n {vddd} 700n {vddd} 700.10n 0)
rhit hit_src hit 2k
vrun run_src 0 pwl(0 0 662.5n 0 662.60n {vddd} 686.25n {vddd} 686.35n 0)
rrun run_src run 2k
vphi1 phi1_src 0 pwl(0 {vdd} 18.75n {vdd} 18.85n 0 50n 0 50.10n {vdd} 68.75n {vdd}
+ 68.85n 0 100n 0 100.10n {vdd} 118.75n {vdd} 118.85n 0 150n 0 150.10n {vdd} 168.75n {vdd} 168.85n 0
+ 200n 0 200.10n {vdd} 218.75n {vdd} 218.85n 0 250n 0 250.10n {vdd} 268.75n {vdd} 268.85n 0 300n 0
+ 300.10n {vdd} 318.75n {vdd} 318.85n 0 350n 0 350.10n {vdd} 368.75n {vdd} 368.85n 0 400n 0 400.10n
+ {vdd} 418.75n {vdd} 418.85n 0 450n 0 450.10n {vdd} 468.75n {vdd} 468.85n 0 500n 0 500.10n {vdd}
+ 518.75n {vdd} 518.85n 0 550n 0 550.10n {vdd} 568.75n {vdd} 568.85n 0)
rphi1 phi1_src phi1 2k
vphi2 phi2_src 0 pwl(0 0 25n 0 25.10n {vdd} 43.75n {vdd} 43.85n 0 75n 0 75.10n {vdd} 93.75n {vdd}
+ 93.85n 0 125n 0 125.10n {vdd} 143.75n {vdd} 143.85n 0 175n 0 175.10n {vdd} 193.75n {vdd} 193.85n 0
+ 225n 0 225.10n {vdd} 243.75n {vdd} 243.85n 0 275n 0 275.10n {vdd} 293.75n {vdd} 293.85n 0 325n 0
+ 325.10n {vdd} 343.75n {vdd} 343.85n 0 375n 0 375.10n {vdd} 393.75n {vdd} 393.85n 0 425n 0 425.10n
+ {vdd} 443.75n {vdd} 443.85n 0 475n 0 475.10n {vdd} 493.75n {vdd} 493.85n 0 525n 0 525.10n {vdd}
+ 543.75n {vdd} 543.85n 0 575n 0 575.10n {vdd} 593.75n {vdd} 593.85n 0)
rphi2 phi2_src phi2 2k

* The refresh capacitors alone hold cmo, which has no DC path, so start it near its settled value.
.ic v(cmfb)=0.4
.option rshunt=1e12

.save v(outp) v(outn) v(reset) i(vint)
.tran 0.2n 1100n

.control
run
let vdiff = v(outp) - v(outn)
meas tran charged_v find vdiff at=679n
meas tran settled_v find vdiff at=1100n
let excess = vdiff - settled_v
meas tran residual_v find excess at=780n
meas tran t_20mv when excess=20m fall=1 from=680n
meas tran t_2mv when excess=2m fall=1 from=680n
let tau_ns = 1e9*(t_2mv - t_20mv)/ln(10)
let residual_mv = 1000*residual_v
let offset_mv = 1000*settled_v
let charged_mv = 1000*charged_v
meas tran int_current avg i(vint) from=500n to=600n
let int_ua = -1e6*int_current
echo "int_ua = $&int_ua"
echo "charged_mv = $&charged_mv"
echo "residual_mv = $&residual_mv"
echo "offset_mv = $&offset_mv"
echo "tau_ns = $&tau_ns"
.endc
.end
