integrator loop stability in four states, loops opened at capp/capn and cmo/cmi
.include ../build/netlist/bias.spice
.include ../build/netlist/mirror.spice
.include ../build/netlist/steering.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/comparator.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.include channel_state.inc

* STATES
* Each loop is measured twice, once by voltage and once by current injection, and the two are combined.
xdiff_v vdd vddd state charge=1 vd=1
xdiff_i vdd vddd state charge=1 id=1
xreset_v vdd vddd state rst=1 vd=1
xreset_i vdd vddd state rst=1 id=1
xcm_v vdd vddd state charge=1 vc=1
xcm_i vdd vddd state charge=1 ic=1
xrefresh_v vdd vddd state ph2=1 vc=1
xrefresh_i vdd vddd state ph2=1 ic=1

* Floating refresh-capacitor plates leave the operating point singular without a shunt,
* and 10 GOhm is the weakest one that converges at slow_cold.
.option rshunt=1e10

* One AC analysis gives the loops and, through the DC probes, the operating point that they were
* taken at. A second operating point would double the run time where it falls back to gmin stepping.
.include loop_ac.inc
.control
let latch_set = real(xdiff_v.probe_latch[0])
if latch_set lt 0.5
  echo "error: the hit latch is not set in the integrating state"
end
.endc
.end
