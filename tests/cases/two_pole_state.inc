* Two-pole loops of known phase margin, in the stability bench's loop states. Each state is a
* two-stage transconductance loop. The break sits between an output of finite impedance (r2, c2)
* and a feedback input of finite impedance (rfb, cin), so the voltage and current injections
* disagree and only their combination gives the loop gain. rst and ph2 add output capacitance,
* so each state has its own margin.
.param gm1=1m r1=100k c1=15.9155p gm2=1m r2=10k rfb=100 cin=100f

.subckt state vdd vddd rst=0 ph2=0 charge=0 vd=0 id=0 vc=0 ic=0
.param c2={0.4p*(1+rst)} c2cm={0.2p+0.4p*ph2}
.param cm={0.1*vd*charge-0.3*rst+0.2*vc*charge+0.05*ph2}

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

* DC PROBES, AS THE CHANNEL'S GIVE THEM: output common mode less vcm, and the hit latch
vprobe probe 0 dc 0 ac 1
bprobe_cm probe_cm 0 v = {cm*1e-3}*v(probe)
bprobe_latch probe_latch 0 v = {charge*1.2}*v(probe)
.ends
