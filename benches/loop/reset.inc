* Differential loop, reset closed
.control
let tv_reset = -(v(xreset_v.outp)-v(xreset_v.outn))/(v(xreset_v.capp)-v(xreset_v.capn))
let ti_reset = (1 + i(v.xreset_i.vbreak_p) - i(v.xreset_i.vbreak_n))/(i(v.xreset_i.vbreak_n)-i(v.xreset_i.vbreak_p))
let a_reset = (v(xreset_v.outp)-v(xreset_v.outn))/(v(xreset_v.sumn)-v(xreset_v.sump))
let cm_reset_mv = 1000*real(xreset_v.probe_cm)
wrdata loop_reset.txt tv_reset ti_reset a_reset cm_reset_mv
.endc
