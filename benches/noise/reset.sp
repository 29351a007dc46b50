gleam-stretch noise estimate from .noise, channel in reset, the noise across both Cf that release freezes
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

* Reset closed and the hit latch clear, as at the end of every conversion
xch vdd vddd channel rst=1

* A copy of one Cf, driven alone, gives the capacitance of the corner
vcf_probe cf_probe 0 dc 0.55 ac 1
xcf_probe cf_probe 0 cap_cmim w=36.5u l=36.5u m=1

.option rshunt=1e10

.control
op
let residual_mv = 1000*v(xch.cf_diff)
echo "residual_mv = $&residual_mv"

reset
ac lin 1 1meg 1meg
let cf = 1e12*imag(-i(vcf_probe))/(2*pi*frequency)
let cf_pf = real(cf)
echo "cf_pf = $&cf_pf"

reset
noise v(xch.cf_diff) vnoise_ref dec 40 1k 10G 1
set filetype=ascii
setplot previous
write reset.raw
.endc
.end
