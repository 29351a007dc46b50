gleam-stretch stretch factor of the mirror alone, each output held at the summing-node voltage through its steering switch
.include ../build/netlist/mirror.spice
.include bias_dac.inc

* SUPPLIES
vdd vdd 0 {vdd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}

* REFERENCE CURRENT
xdac iref viref_supply dac_supply bias_dac

* MIRROR, SETTLED AND AWAKE
vpd pd_source 0 0
rpd pd_source pd 2k
xmirror vdd 0 pd iref i1p i1n i2p i2n mirror

* STEERING SWITCHES, CLOSED
* Sizes of the steering cell's summing-node switches, gates at the rails as their drivers leave
* them during a charge and a rundown.
xswitch_i1p sum_i1p 0 i1p vdd sg13_lv_pmos w=4u l=0.25u ng=1 m=1
xswitch_i1n sum_i1n vdd i1n 0 sg13_lv_nmos w=2u l=0.25u ng=1 m=1
xswitch_i2p sum_i2p 0 i2p vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 m=1
xswitch_i2n sum_i2n vdd i2n 0 sg13_lv_nmos w=0.5u l=0.25u ng=1 m=1

* SUMMING NODES
vsum_i1p sum_i1p 0 0.55
vsum_i1n sum_i1n 0 0.55
vsum_i2p sum_i2p 0 0.55
vsum_i2n sum_i2n 0 0.55

.control
op
let i1p_ua = i(vsum_i1p)*1e6
let i1n_ua = -i(vsum_i1n)*1e6
let i2p_ua = i(vsum_i2p)*1e6
let i2n_ua = -i(vsum_i2n)*1e6
let factor = (i1p_ua + i1n_ua)/(i2p_ua + i2n_ua)
let ratio_p = i1p_ua/i2p_ua
let ratio_n = i1n_ua/i2n_ua
print i1p_ua i1n_ua i2p_ua i2n_ua factor ratio_p ratio_n
.endc
.end
