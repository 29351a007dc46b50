* The channel of the top cell, with meters on the four currents. Needs vdd, vddd and the nets pd,
* iref, hit, arm, run, reset, phi1 and phi2.
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xmirror vdd 0 pd iref i1p_source i1n_source i2p_source i2n_source mirror
xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
vmeter_i1p i1p_source i1p 0
vmeter_i1n i1n i1n_source 0
vmeter_i2p i2p_source i2p 0
vmeter_i2n i2n i2n_source 0
xintegrator vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmfb cmfb reset phi1_gated phi2_gated integrator
xcomparator vdd 0 pd vbn outp outn cmp comparator

* WIRE LOADS
xwire_outp outp 0 cparasitic C=15f
xwire_outn outn 0 cparasitic C=15f
xwire_vcm vcm 0 cparasitic C=30f

* OPERATING POINT
* A guess near the typical solution with arm low and the hit latch clear. The CMFB node sees only
* capacitors with the phases open, and so do the outputs and summing nodes with reset open, so
* settled_start.inc (included by the deck) gives them DC paths for the operating point. Without
* the two, the plain operating point fails and ngspice's transient fallback leaves the mirror's
* filtered gate lines unsettled.
xsettle outp outn sump sumn cmfb vcm xintegrator.cmref settled_start
.nodeset v(xsteering.latch)=0 v(xsteering.latch_b)={vddd}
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
.nodeset v(xintegrator.tail)=0.268 v(xintegrator.foldp)={vdd-0.212} v(xintegrator.foldn)={vdd-0.212}
+ v(xintegrator.botp)=0.242 v(xintegrator.botn)=0.242 v(xintegrator.cmref)=0.366
+ v(xintegrator.repfold)={vdd-0.213} v(xintegrator.reppair)=0.253 v(xintegrator.repbot)=0.234
+ v(outp)=0.544 v(outn)=0.544 v(sump)=0.544 v(sumn)=0.544 v(cmfb)=0.365
