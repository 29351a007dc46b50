two-pole loops of known phase margin, opened by the stability bench's voltage and current injections
* Each state is a two-stage transconductance loop. The break sits between an output of finite
* impedance (r2, c2) and a feedback input of finite impedance (rfb, cin), so the voltage and current
* injections disagree and only their combination gives the loop gain.
.param gm1=1m r1=100k c1=15.9155p gm2=1m r2=10k rfb=100 cin=100f

.subckt state c2=1p c2cm=1p cm=0 vd=0 id=0 vc=0 ic=0

* DIFFERENTIAL LOOP
vbreak_p capp outp dc 0 ac {vd/2}
vbreak_n capn outn dc 0 ac {vd/2} 180
iinject_p 0 outp dc 0 ac {id/2}
iinject_n 0 outn dc 0 ac {id/2} 180
rfb_p capp fp {rfb}
cin_p fp 0 {cin}
rfb_n capn fn {rfb}
cin_n fn 0 {cin}
gfirst 0 x fp fn {gm1}
rfirst x 0 {r1}
cfirst x 0 {c1}
gout_p outp 0 x 0 {gm2}
rout_p outp 0 {r2}
cout_p outp 0 {c2}
gout_n 0 outn x 0 {gm2}
rout_n outn 0 {r2}
cout_n outn 0 {c2}
vsum_p sump fn 0
vsum_n sumn fp 0

* COMMON-MODE LOOP
vbreak_cm cmi cmo dc 0 ac {vc}
iinject_cm 0 cmo dc 0 ac {ic}
rfb_cm cmi fc {rfb}
cin_cm fc 0 {cin}
gfirst_cm 0 xc fc 0 {gm1}
rfirst_cm xc 0 {r1}
cfirst_cm xc 0 {c1}
gout_cm cmo 0 xc 0 {gm2}
rout_cm cmo 0 {r2}
cout_cm cmo 0 {c2cm}

* OUTPUT COMMON MODE LESS VCM, IN MV, AS THE BENCH'S DC PROBE GIVES IT
vprobe probe 0 dc 0 ac 1
bprobe_cm probe_cm 0 v = {cm*1e-3}*v(probe)
.ends

xdiff_v state c2=0.4p cm=0.1 vd=1
xdiff_i state c2=0.4p id=1
xreset_v state c2=0.8p cm=-0.3 vd=1
xreset_i state c2=0.8p id=1
xcm_v state c2cm=0.2p cm=0.2 vc=1
xcm_i state c2cm=0.2p ic=1
xrefresh_v state c2cm=0.6p cm=0.05 vc=1
xrefresh_i state c2cm=0.6p ic=1

.include LOOP_AC
.end
