gleam-stretch noise estimate from .noise, channel during the charge with I1 in the summing nodes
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

* I2 flows into the dump here, at the drain voltage that the summing node gives it in the rundown.
xch vdd vddd channel charge=1

.control
op
let i1_sum_ua = v(xch.sense_i1)
let i2_sum_ua = v(xch.sense_i2)
let factor = i1_sum_ua/i2_sum_ua
echo "i1_sum_ua = $&i1_sum_ua"
echo "i2_sum_ua = $&i2_sum_ua"
echo "factor = $&factor"

* The filter resistors carry the gate leakage of the units, which offsets the filtered lines.
let source_sink_pct = 100*(i(v.xch.vmeter_i1p) - i(v.xch.vmeter_i1n))/i(v.xch.vmeter_i1p)
let pgate_offset_uv = 1e6*(v(xch.xmirror.pgate_filtered) - v(xch.xmirror.pgate))
let ngate_offset_uv = 1e6*(v(xch.xmirror.ngate_filtered) - v(xch.xmirror.ngate_out))
echo "source_sink_pct = $&source_sink_pct"
echo "pgate_offset_uv = $&pgate_offset_uv"
echo "ngate_offset_uv = $&ngate_offset_uv"
set filetype=ascii

* SOURCE CURRENTS
reset
noise v(xch.sense_i1) vnoise_ref dec 40 1 10G 1
setplot previous
write charge_i1.raw
destroy all
reset
noise v(xch.sense_i2) vnoise_ref dec 40 1 10G 1
setplot previous
write charge_i2.raw
destroy all

* GATE LINES
reset
noise v(xch.xmirror.ngate) vnoise_ref dec 40 1 10G 1
setplot previous
write line_ngate.raw
destroy all
reset
noise v(xch.xmirror.pgate) vnoise_ref dec 40 1 10G 1
setplot previous
write line_pgate.raw
destroy all
reset
noise v(xch.xmirror.ngate_out) vnoise_ref dec 40 1 10G 1
setplot previous
write line_ngate_out.raw
destroy all
reset
noise v(xch.xmirror.pgate_filtered) vnoise_ref dec 40 1 10G 1
setplot previous
write line_pgate_filtered.raw
destroy all
reset
noise v(xch.xmirror.ngate_filtered) vnoise_ref dec 40 1 10G 1
setplot previous
write line_ngate_filtered.raw
destroy all
.endc
.end
