integrator loop stability alone, four states, fed from the bias cell and loaded with the comparator
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/comparator.spice

vdd vdd 0 {vdd}

* THE INTEGRATOR IN ONE LOOP STATE
* rst closes the reset switches and ph2 the refresh capacitors onto cmo. vd and id select voltage
* or current injection at capp/capn, vc and ic at cmo/cmi. The summing nodes see only the
* integrator, because the steering is not part of this cell.
.subckt state vdd rst=0 ph2=0 vd=0 id=0 vc=0 ic=0
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xint vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn capp capn cmo cmi reset phi1 phi2 integrator
xcmp vdd 0 pd vbn outp outn cmp comparator
xwire_p outp 0 cparasitic C=15f
xwire_n outn 0 cparasitic C=15f
xwire_cm vcm 0 cparasitic C=30f
ccmp cmp 0 10f

* Controller levels
vpd pd_src 0 0
rpd pd_src pd 2k
vreset reset_src 0 {rst*vdd}
rreset reset_src reset 2k
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 2k
vphi2 phi2_src 0 {ph2*vdd}
rphi2 phi2_src phi2 2k

* Loop breaks
vbreak_p capp outp dc 0 ac {vd/2}
vbreak_n capn outn dc 0 ac {vd/2} 180
iinject_p 0 outp dc 0 ac {id/2}
iinject_n 0 outn dc 0 ac {id/2} 180
vbreak_cm cmi cmo dc 0 ac {vc}
iinject_cm 0 cmo dc 0 ac {ic}

* DC paths, open above a few hertz, as in the stability bench
lsum_p outn sump 1G
lsum_n outp sumn 1G
lcm cmo cm_settled 1G
bcm cm_settled 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(xint.cmref)

* DC probe of the output common mode
vprobe probe 0 dc 0 ac 1
bprobe_cm probe_cm 0 v = ((v(outp)+v(outn))/2 - v(vcm))*v(probe)

.nodeset v(vbn)=0.370 v(vbp)={vdd-0.521} v(vcn)=0.579 v(vcp)={vdd-0.718} v(vcm)=0.546
.nodeset v(xbias.cn)=0.296 v(xbias.cp)={vdd-0.450} v(xbias.dt)=0.000 v(xbias.fp)=0.206 v(xbias.kick)=0.000
+ v(xbias.kn)=0.190 v(xbias.na)=0.192 v(xbias.pa)={vdd-0.208} v(xbias.pdn)={vdd} v(xbias.rs)=0.069
+ v(xbias.st)=0.000 v(xbias.stb)={vdd} v(xbias.vref)={vdd-0.351} v(xbias.xz)=0.511 v(xbias.yn)=0.263
+ v(xbias.yp)={vdd-0.277}
.nodeset v(xint.tail)=0.268 v(xint.foldp)={vdd-0.212} v(xint.foldn)={vdd-0.212} v(xint.botp)=0.242
+ v(xint.botn)=0.242 v(xint.cmref)=0.366 v(xint.repfold)={vdd-0.213} v(xint.reppair)=0.253
+ v(xint.repbot)=0.234 v(outp)=0.544 v(outn)=0.544 v(sump)=0.544 v(sumn)=0.544 v(cmo)=0.365 v(cmi)=0.365
.ends

* STATES
* The integrating and the phases-frozen states differ only in their injection.
xdiff_v vdd state vd=1
xdiff_i vdd state id=1
xreset_v vdd state rst=1 vd=1
xreset_i vdd state rst=1 id=1
xcm_v vdd state vc=1
xcm_i vdd state ic=1
xrefresh_v vdd state ph2=1 vc=1
xrefresh_i vdd state ph2=1 ic=1

* Floating refresh-capacitor plates leave the operating point singular without a shunt.
.option rshunt=1e10

.include loop/ac.inc
.include loop/diff.inc
.include loop/reset.inc
.include loop/cm.inc
.include loop/refresh.inc
.end
