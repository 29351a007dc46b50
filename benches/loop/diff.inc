* Differential loop, integrating
.control
let tv_diff = -(v(xdiff_v.outp)-v(xdiff_v.outn))/(v(xdiff_v.capp)-v(xdiff_v.capn))
let ti_diff = (1 + i(v.xdiff_i.vbreak_p) - i(v.xdiff_i.vbreak_n))/(i(v.xdiff_i.vbreak_n)-i(v.xdiff_i.vbreak_p))
let a_diff = (v(xdiff_v.outp)-v(xdiff_v.outn))/(v(xdiff_v.sumn)-v(xdiff_v.sump))
let cm_diff_mv = 1000*real(xdiff_v.probe_cm)
wrdata loop_diff.txt tv_diff ti_diff a_diff cm_diff_mv
.endc
