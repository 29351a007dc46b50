two-pole loops of known phase margin in one deck, as the integrator's loop bench holds its states
.include STATE
xdiff_v 0 0 state charge=1 vd=1
xdiff_i 0 0 state charge=1 id=1
xreset_v 0 0 state rst=1 vd=1
xreset_i 0 0 state rst=1 id=1
xcm_v 0 0 state charge=1 vc=1
xcm_i 0 0 state charge=1 ic=1
xrefresh_v 0 0 state ph2=1 vc=1
xrefresh_i 0 0 state ph2=1 ic=1
.include LOOP/ac.inc
.include LOOP/diff.inc
.include LOOP/reset.inc
.include LOOP/cm.inc
.include LOOP/refresh.inc
.end
