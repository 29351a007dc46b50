* One channel of bias, mirror, steering, integrator and comparator, held in one loop state, with its
* loops opened at capp/capn and cmo/cmi and each loop given a DC path that is open at loop frequencies.
* rst closes the reset switches, ph2 closes the refresh capacitors onto cmo, charge sets the hit latch.
* vd and id select voltage or current injection at capp/capn, vc and ic at cmo/cmi.
.subckt state vdd vddd rst=0 ph2=0 charge=0 vd=0 id=0 vc=0 ic=0 path=1G
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
iref_dac vdd iref_res 1.25u
rref iref_res iref 100k
xmirror vdd 0 pd iref i1p i1n i2p i2n mirror
xsteer vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
xint vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn capp capn cmo cmi reset phi1_gated phi2_gated integrator
xcmp vdd 0 pd vbn outp outn cmp comparator
xwire_p outp 0 cparasitic C=15f
xwire_n outn 0 cparasitic C=15f
xwire_cm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f
ccmp cmp 0 10f

* CONTROLLER LEVELS
vpd pd_src 0 0
rpd pd_src pd 2k
varm arm_src 0 {charge*vddd}
rarm arm_src arm 2k
vhit hit_src 0 {charge*vddd}
rhit hit_src hit 2k
vrun run_src 0 0
rrun run_src run 2k
vreset reset_src 0 {rst*vdd}
rreset reset_src reset 2k
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 2k
vphi2 phi2_src 0 {ph2*vdd}
rphi2 phi2_src phi2 2k

* LOOP BREAKS
vbreak_p capp outp dc 0 ac {vd/2}
vbreak_n capn outn dc 0 ac {vd/2} 180
iinject_p 0 outp dc 0 ac {id/2}
iinject_n 0 outn dc 0 ac {id/2} 180
vbreak_cm cmi cmo dc 0 ac {vc}
iinject_cm 0 cmo dc 0 ac {ic}

* DC PATHS
* Open above a few hertz. The cmo source is the charge balance of the refresh capacitors,
* which a transient with the phases running settles to.
lsum_p outn feed_p {path}
vleak_p feed_p sump 0
lsum_n outp feed_n {path}
vleak_n feed_n sumn 0
lcm cmo cm_settled {path}
bcm cm_settled 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(xint.cmref)

* HIT CAPTURE FLOP
* The flop has two DC solutions, and hit is high in the charge state, so its master feeds the
* slave. A weak pull on the master to the state's level makes the operating point pick the right
* one, and carries no current once the flop sits there.
rlatch xsteer.m latch_hold 10k
vlatch latch_hold 0 {charge*vddd}

* DC PROBES FOR THE AC ANALYSIS
* Each probe's small-signal value is the DC value of its expression, because it multiplies that
* expression by a source of zero DC and unit AC.
vprobe probe 0 dc 0 ac 1
bprobe_cm probe_cm 0 v = ((v(outp)+v(outn))/2 - v(vcm))*v(probe)
bprobe_latch probe_latch 0 v = v(hit_seen)*v(probe)

* OPERATING POINT GUESS
* Eight channels with start-up circuits and a hit capture flop need a guess near the typical
* solution, or the operating point fails or finds the flop cleared.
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
+ v(xint.repbot)=0.234 v(outp)=0.544 v(outn)=0.544 v(sump)=0.544 v(sumn)=0.544 v(cmo)=0.365 v(cmi)=0.365
.ends
