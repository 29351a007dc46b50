gleam-stretch noise estimate from .noise, channel in the rundown just before the comparator decision
.include ../../build/netlist/bias.spice
.include ../../build/netlist/mirror.spice
.include ../../build/netlist/steering.spice
.include ../../build/netlist/integrator.spice
.include ../../build/netlist/comparator.spice
.include ../bias_dac.inc
.include channel.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* .noise needs an input source; this one reaches nothing
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k

* The outputs sit 10 mV across, a few millivolts short of the threshold, with I2 flowing.
xch vdd vddd channel charge=1 rundown=1 offset=-10m inject=1

* Floating refresh-capacitor plates need a shunt, as in the stability bench.
.option rshunt=1e10

.control
op
let input_mv = 1000*(v(xch.outp) - v(xch.outn))
let preamp_mv = 1000*(v(xch.xcmp.a1) - v(xch.xcmp.a2))
let cmp_v = v(xch.cmp)
echo "input_mv = $&input_mv"
echo "preamp_mv = $&preamp_mv"
echo "cmp_v = $&cmp_v"
if cmp_v lt 0.9*vdd
  echo "error: the comparator has already decided, so its preamplifier is not at a decision"
end

* Reload before each analysis, whose operating point fails at the corners from the last solution.
reset
ac dec 20 1k 10G
let gain = mag((v(xch.xcmp.a1) - v(xch.xcmp.a2))/(v(xch.outp) - v(xch.outn)))
meas ac preamp_gain find gain at=10k
let half_power = preamp_gain/sqrt(2)
meas ac preamp_f3db when gain=half_power fall=1
let preamp_f3db_mhz = preamp_f3db/1e6
echo "preamp_f3db_mhz = $&preamp_f3db_mhz"

reset
noise v(xch.xcmp.a1, xch.xcmp.a2) vnoise_ref dec 40 1k 10G 1
set filetype=ascii
setplot previous
write decision.raw
.endc
.end
