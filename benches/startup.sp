gleam-stretch bias start-up: power-down release, a 100 ns supply step and a slow supply ramp
.include ../build/netlist/bias.spice

* EVENTS
* Each start has its own bias cell. Its time is taken from pd falling (release) or from the
* supply reaching its final value (step, ramp).
.param t_release=2u t_step=1u t_edge=100n t_ramp=25u
.param tstop=27u

* ONE BIAS CELL WITH ITS CONSUMERS
.subckt start supply pd_source
rsupply supply vdd 10
rpd pd_source pd 2k
xbias vdd 0 pd vbn vbp vcn vcp vcm bias

* Consumer gate loads
XCbn vbn 0 cparasitic C=0.6p
XCbp vbp 0 cparasitic C=1p
XCcn vcn 0 cparasitic C=0.3p
XCcp vcp 0 cparasitic C=0.4p
XCcm vcm 0 cparasitic C=0.5p

* Sense units, one consumer unit each with its cascode, drain held at vcm level
vsense_n sense_n 0 0.55
XMsn1 sn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMsn2 sense_n vcn sn 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vsense_p sense_p 0 0.55
XMsp1 sp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMsp2 sense_p vcp sp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends

* RELEASE FROM POWER-DOWN, SUPPLY UP
vsupply_release supply_release 0 {vdd}
vpd_release pd_release 0 pwl(0 {vdd} {t_release-50p} {vdd} {t_release+50p} 0)
xrelease supply_release pd_release start

* SUPPLY STEP
vsupply_step supply_step 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd})
vpd_step pd_step 0 0
xstep supply_step pd_step start

* SLOW SUPPLY RAMP
vsupply_ramp supply_ramp 0 pwl(0 0 {t_ramp} {vdd})
vpd_ramp pd_ramp 0 0
xramp supply_ramp pd_ramp start

.save v(pd_release) v(supply_step) v(supply_ramp)
.save i(v.xrelease.vsense_n) i(v.xrelease.vsense_p) v(xrelease.vcm)
+ i(v.xstep.vsense_n) i(v.xstep.vsense_p) v(xstep.vcm)
+ i(v.xramp.vsense_n) i(v.xramp.vsense_p) v(xramp.vcm)
.tran 2n {tstop}

.control
run
let pd_release = v(pd_release)
let supply_step = v(supply_step)
let supply_ramp = v(supply_ramp)
let release_n = -i(v.xrelease.vsense_n)
let release_p = i(v.xrelease.vsense_p)
let release_vcm = v(xrelease.vcm)
let step_n = -i(v.xstep.vsense_n)
let step_p = i(v.xstep.vsense_p)
let step_vcm = v(xstep.vcm)
let ramp_n = -i(v.xramp.vsense_n)
let ramp_p = i(v.xramp.vsense_p)
let ramp_vcm = v(xramp.vcm)
set wr_vecnames
set wr_singlescale
wrdata startup.txt pd_release release_n release_p release_vcm supply_step step_n step_p step_vcm supply_ramp ramp_n ramp_p ramp_vcm
.endc
.end
