* Common-mode loop, phases frozen
.control
let tv_cm = -v(xcm_v.cmo)/v(xcm_v.cmi)
let ti_cm = -(1 + i(v.xcm_i.vbreak_cm))/i(v.xcm_i.vbreak_cm)
let cm_cm_mv = 1000*real(xcm_v.probe_cm)
wrdata loop_cm.txt tv_cm ti_cm cm_cm_mv
.endc
