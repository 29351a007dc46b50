gleam-stretch mirror currents after power-down release, against a twin that never powered down
.include ../build/netlist/bias.spice
.include ../build/netlist/mirror.spice
.include bias_dac.inc

.param trel=200.05n tend={trel+30u}
.csparam trel={trel}
.csparam tend={tend}

* SUPPLIES
vdd vdd 0 {vdd}
vdac dac_supply 0 {vdd}

* WOKEN CHANNEL
vpd pd_source 0 pwl(0 {vddd} {trel-50p} {vddd} {trel+50p} 0)
rpd pd_source pd 2k
xdac_w iref_w vdd dac_supply bias_dac
xbias_w vdd 0 pd vbn_w vbp_w vcn_w vcp_w vcm_w bias
xmirror_w vdd 0 pd iref_w i1p_w i1n_w i2p_w i2n_w mirror
XCcm_w vcm_w 0 cparasitic C=0.5p

* TWIN, NEVER POWERED DOWN
rpd_t pd_t 0 2k
xdac_t iref_t vdd dac_supply bias_dac
xbias_t vdd 0 pd_t vbn_t vbp_t vcn_t vcp_t vcm_t bias
xmirror_t vdd 0 pd_t iref_t i1p_t i1n_t i2p_t i2n_t mirror
XCcm_t vcm_t 0 cparasitic C=0.5p

* OUTPUTS HELD AT EACH CHANNEL'S OWN VCM
e1p_w hold1p_w 0 vcm_w 0 1
vi1p_w i1p_w hold1p_w 0
e1n_w hold1n_w 0 vcm_w 0 1
vi1n_w hold1n_w i1n_w 0
e2p_w hold2p_w 0 vcm_w 0 1
vi2p_w i2p_w hold2p_w 0
e2n_w hold2n_w 0 vcm_w 0 1
vi2n_w hold2n_w i2n_w 0
e1p_t hold1p_t 0 vcm_t 0 1
vi1p_t i1p_t hold1p_t 0
e1n_t hold1n_t 0 vcm_t 0 1
vi1n_t hold1n_t i1n_t 0
e2p_t hold2p_t 0 vcm_t 0 1
vi2p_t i2p_t hold2p_t 0
e2n_t hold2n_t 0 vcm_t 0 1
vi2n_t hold2n_t i2n_t 0

.save i(vi1p_w) i(vi1n_w) i(vi2p_w) i(vi2n_w) i(vi1p_t) i(vi1n_t) i(vi2p_t) i(vi2n_t)
+ v(xmirror_w.pgate) v(xmirror_t.pgate) v(xmirror_w.pgate_filtered) v(xmirror_t.pgate_filtered)
+ v(xmirror_w.ngate_out) v(xmirror_t.ngate_out) v(xmirror_w.ngate_filtered) v(xmirror_t.ngate_filtered)
+ v(xmirror_w.bypass) v(vcm_w) v(vcm_t)
.tran 2n {tend}

.control
run

* ERRORS OF THE WOKEN CURRENTS, PERCENT
let e1p = (i(vi1p_w)/i(vi1p_t) - 1)*100
let e1n = (i(vi1n_w)/i(vi1n_t) - 1)*100
let e2p = (i(vi2p_w)/i(vi2p_t) - 1)*100
let e2n = (i(vi2n_w)/i(vi2n_t) - 1)*100
let t1 = trel + 1u
let t4 = trel + 4u
meas tran i1p_1us_pct find e1p at=$&t1
meas tran i1n_1us_pct find e1n at=$&t1
meas tran i2p_1us_pct find e2p at=$&t1
meas tran i2n_1us_pct find e2n at=$&t1
meas tran i1p_4us_pct find e1p at=$&t4
meas tran i1n_4us_pct find e1n at=$&t4
let a1p = abs(e1p)
let a1n = abs(e1n)
let a2p = abs(e2p)
let a2n = abs(e2n)
meas tran worst_i1p max a1p from=$&t1 to=$&tend
meas tran worst_i1n max a1n from=$&t1 to=$&tend
meas tran worst_i2p max a2p from=$&t1 to=$&tend
meas tran worst_i2n max a2n from=$&t1 to=$&tend
let worst = max(worst_i1p, max(worst_i1n, max(worst_i2p, worst_i2n)))
echo "current_error_pct = $&worst"

* LINES AGAINST THE TWIN'S, 50 NS BEFORE AND 100 NS AFTER THE BYPASS OPENS
meas tran bypass_at when v(xmirror_w.bypass)=0.5 fall=1
let before = bypass_at - 50n
let after = bypass_at + 100n
let bypass_open_ns = (bypass_at - trel)*1e9
let dp_line = (v(xmirror_w.pgate_filtered) - v(xmirror_t.pgate_filtered))*1e6
let dp_diode = (v(xmirror_w.pgate) - v(xmirror_t.pgate))*1e6
let dn_line = (v(xmirror_w.ngate_filtered) - v(xmirror_t.ngate_filtered))*1e6
let dn_diode = (v(xmirror_w.ngate_out) - v(xmirror_t.ngate_out))*1e6
meas tran pline_open_uv find dp_line at=$&before
meas tran pdiode_open_uv find dp_diode at=$&before
meas tran nline_open_uv find dn_line at=$&before
meas tran ndiode_open_uv find dn_diode at=$&before
meas tran pline_after_uv find dp_line at=$&after
meas tran nline_after_uv find dn_line at=$&after
echo "bypass_open_ns = $&bypass_open_ns"
.endc
.end
