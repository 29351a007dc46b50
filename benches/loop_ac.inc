* Loop gains of the four states for benches/measure/margin.py. Each loop is opened twice, by a
* voltage source (vbreak) and by a current source (iinject) at the same point, and the two
* responses are written for the double-injection combination.
.control
ac dec 20 10k 10G

* DIFFERENTIAL, INTEGRATING
let tv_diff = -(v(xdiff_v.outp)-v(xdiff_v.outn))/(v(xdiff_v.capp)-v(xdiff_v.capn))
let ti_diff = (1 + i(v.xdiff_i.vbreak_p) - i(v.xdiff_i.vbreak_n))/(i(v.xdiff_i.vbreak_n)-i(v.xdiff_i.vbreak_p))

* DIFFERENTIAL, RESET
let tv_reset = -(v(xreset_v.outp)-v(xreset_v.outn))/(v(xreset_v.capp)-v(xreset_v.capn))
let ti_reset = (1 + i(v.xreset_i.vbreak_p) - i(v.xreset_i.vbreak_n))/(i(v.xreset_i.vbreak_n)-i(v.xreset_i.vbreak_p))

* COMMON MODE, PHASES FROZEN
let tv_cm = -v(xcm_v.cmo)/v(xcm_v.cmi)
let ti_cm = -(1 + i(v.xcm_i.vbreak_cm))/i(v.xcm_i.vbreak_cm)

* COMMON MODE, PHI2 CLOSED
let tv_refresh = -v(xrefresh_v.cmo)/v(xrefresh_v.cmi)
let ti_refresh = -(1 + i(v.xrefresh_i.vbreak_cm))/i(v.xrefresh_i.vbreak_cm)

set wr_vecnames
set wr_singlescale
wrdata loop_ac.txt tv_diff ti_diff tv_reset ti_reset tv_cm ti_cm tv_refresh ti_refresh

* Open-loop gain of the OTA, summing nodes to outputs
let a_diff = (v(xdiff_v.outp)-v(xdiff_v.outn))/(v(xdiff_v.sumn)-v(xdiff_v.sump))
let a_reset = (v(xreset_v.outp)-v(xreset_v.outn))/(v(xreset_v.sumn)-v(xreset_v.sump))
wrdata loop_gain.txt a_diff a_reset

* Output common mode of each state less vcm, from the DC probes
let cm_diff_mv = 1000*real(xdiff_v.probe_cm)
let cm_reset_mv = 1000*real(xreset_v.probe_cm)
let cm_cm_mv = 1000*real(xcm_v.probe_cm)
let cm_refresh_mv = 1000*real(xrefresh_v.probe_cm)
wrdata loop_op.txt cm_diff_mv cm_reset_mv cm_cm_mv cm_refresh_mv
.endc
