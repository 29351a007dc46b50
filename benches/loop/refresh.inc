* Common-mode loop, phi2 closed
.control
let tv_refresh = -v(xrefresh_v.cmo)/v(xrefresh_v.cmi)
let ti_refresh = -(1 + i(v.xrefresh_i.vbreak_cm))/i(v.xrefresh_i.vbreak_cm)
let cm_refresh_mv = 1000*real(xrefresh_v.probe_cm)
wrdata loop_refresh.txt tv_refresh ti_refresh cm_refresh_mv
.endc
