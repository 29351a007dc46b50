* DC paths of the integrator's operating point. With reset and the CMFB phases open, the outputs,
* summing nodes and CMFB node see only capacitors. At the operating point each output joins the
* summing node that its Cf faces, and cmfb its value with the output common mode at vcm, through
* 1 mS. The paths open within the first 10 ps of the transient, when they carry only the summing
* nodes' leakage.
.subckt settled_start outp outn sump sumn cmfb vcm cmref
bpath_p outn sump i = (v(outn)-v(sump))*1m*max(0, 1-time/10p)
bpath_n outp sumn i = (v(outp)-v(sumn))*1m*max(0, 1-time/10p)
bpath_cm cmfb settled i = (v(cmfb)-v(settled))*1m*max(0, 1-time/10p)
bsettled settled 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(cmref)
.ends
