* ONE CHANNEL IN A CONVERSION STATE
* charge=1 sets the hit latch, rundown=1 then raises run, rst=1 closes the reset switches.
* offset sets outp - outn through the DC paths, inject=1 drives the outputs for an AC gain.
.subckt channel vdd vddd rst=0 charge=0 rundown=0 offset=0 inject=0
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xdac iref vdd vdd bias_dac
xmirror vdd 0 pd iref i1p_source i1n_source i2p_source i2n_source mirror
xsteer vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated
+ steering
xint vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmo cmo reset phi1_gated phi2_gated
+ integrator
xcmp vdd 0 pd vbn outp outn cmp comparator
xwire_p outp 0 cparasitic C=15f
xwire_n outn 0 cparasitic C=15f
xwire_cm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f
ccmp cmp 0 10f

* AMMETERS AND NOISE OUTPUTS
* The H sources give the source currents at 1 V per uA, the B source the differential voltage
* across both Cf. Both are noiseless.
vmeter_i1p i1p_source i1p 0
vmeter_i1n i1n i1n_source 0
vmeter_i2p i2p_source i2p 0
vmeter_i2n i2n i2n_source 0
hsense_i1p sense_i1p 0 vmeter_i1p 1e6
hsense_i1n sense_i1 sense_i1p vmeter_i1n 1e6
hsense_i2p sense_i2p 0 vmeter_i2p 1e6
hsense_i2n sense_i2 sense_i2p vmeter_i2n 1e6
bcf cf_diff 0 v = v(outp) - v(sumn) - v(outn) + v(sump)

* CONTROLLER LEVELS
vpd pd_src 0 0
rpd pd_src pd 2k
varm arm_src 0 {charge*vddd}
rarm arm_src arm 2k
vhit hit_src 0 {charge*vddd}
rhit hit_src hit 2k
vrun run_src 0 {rundown*vddd}
rrun run_src run 2k
vreset reset_src 0 {rst*vdd}
rreset reset_src reset 2k
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 2k
vphi2 phi2_src 0 0
rphi2 phi2_src phi2 2k

* DC PATHS AND AC DRIVE
* Inductors make no noise and are open above a few hertz, so the loop around Cf integrates.
vofs_p outn ofs_n {-offset/2}
lsum_p ofs_n sump 1G
vofs_n outp ofs_p {offset/2}
lsum_n ofs_p sumn 1G
lcm cmo cm_settled 1G
bcm cm_settled 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(xint.cmref)
iinject_p 0 outp dc 0 ac {inject/2}
iinject_n 0 outn dc 0 ac {inject/2} 180

* HIT CAPTURE FLOP
* Held as in the loop states: hit is high in the charge state, so the master feeds the slave,
* and a weak pull on the master picks the state.
rlatch xsteer.m latch_hold 10k
vlatch latch_hold 0 {charge*vddd}

* OPERATING POINT GUESS
.nodeset v(xsteer.m)={charge*vddd} v(xsteer.m_f)={charge*vddd} v(xsteer.s)={charge*vddd}
+ v(xsteer.y)={(1-charge)*vddd} v(xsteer.latch)={charge*vddd} v(xsteer.latch_b)={(1-charge)*vddd}
.nodeset v(vbn)=0.370 v(vbp)={vdd-0.521} v(vcn)=0.579 v(vcp)={vdd-0.718} v(vcm)=0.546 v(iref)=0.509
+ v(i1p)={vdd-0.525} v(i1n)=0.513
.nodeset v(xbias.cn)=0.296 v(xbias.cp)={vdd-0.450} v(xbias.dt)=0.000 v(xbias.fp)=0.206 v(xbias.kick)=0.000
+ v(xbias.kn)=0.190 v(xbias.na)=0.192 v(xbias.pa)={vdd-0.208} v(xbias.pdn)={vdd} v(xbias.rs)=0.069
+ v(xbias.st)=0.000 v(xbias.stb)={vdd} v(xbias.vref)={vdd-0.351} v(xbias.xz)=0.511 v(xbias.yn)=0.263
+ v(xbias.yp)={vdd-0.277}
.nodeset v(xmirror.feed_high)={vdd-0.500} v(xmirror.feed_low)=0.259 v(xmirror.i1n_mid)=0.252
+ v(xmirror.i1p_mid)={vdd-0.193} v(xmirror.i2n_mid)=0.253 v(xmirror.i2p_mid)={vdd-0.193}
+ v(xmirror.ncasc)=0.508 v(xmirror.ngate)=0.293 v(xmirror.ngate_out)=0.292 v(xmirror.nline_high)=0.518
+ v(xmirror.nline_mid)={vdd-0.194} v(xmirror.pbias_high)=0.520 v(xmirror.pbias_low)=0.253
+ v(xmirror.pbias_mid)={vdd-0.193} v(xmirror.pbias_top)={vdd-0.575} v(xmirror.pcasc)={vdd-0.584}
+ v(xmirror.pdb)={vdd} v(xmirror.pdiode_mid)={vdd-0.192} v(xmirror.pgate)={vdd-0.444}
.nodeset v(xint.tail)=0.268 v(xint.foldp)={vdd-0.212} v(xint.foldn)={vdd-0.212} v(xint.botp)=0.242
+ v(xint.botn)=0.242 v(xint.cmref)=0.366 v(xint.repfold)={vdd-0.213} v(xint.reppair)=0.253
+ v(xint.repbot)=0.234 v(outp)=0.544 v(outn)=0.544 v(sump)=0.544 v(sumn)=0.544 v(cmo)=0.365
.ends
