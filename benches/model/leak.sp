gleam-stretch model block run: summing-node leakage of the integrator with reset open
.include ../../build/netlist/bias.spice
.include ../../build/netlist/mirror.spice
.include ../../build/netlist/steering.spice
.include ../../build/netlist/integrator.spice
.include ../../build/netlist/comparator.spice
.include ../bias_dac.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
viref viref_supply 0 {vdd}
vdac dac_supply 0 {vdd}
xdac iref viref_supply dac_supply bias_dac

* CONTROL LEVELS
* Idle with reset open and phi2 closed, as between refreshes. arm is low, so that the hit latch
* is held clear at the operating point.
vpd pd_source 0 0
rpd pd_source pd 2k
varm arm_source 0 0
rarm arm_source arm 2k
vhit hit_source 0 0
rhit hit_source hit 2k
vrun run_source 0 0
rrun run_source run 2k
vreset reset_source 0 0
rreset reset_source reset 2k
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 2k
vphi2 phi2_source 0 {vddd}
rphi2 phi2_source phi2 2k

* CHANNEL
xbias vdd 0 pd vbn vbp vcn vcp vcm bias
xmirror vdd 0 pd iref i1p i1n i2p i2n mirror
xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
xintegrator vdd 0 pd vbn vbp vcn vcp vcm sump sumn outp outn outp outn cmfb cmfb reset phi1_gated phi2_gated integrator
xcomparator vdd 0 pd vbn outp outn cmp comparator
xwire_outp outp 0 cparasitic C=15f
xwire_outn outn 0 cparasitic C=15f
xwire_vcm vcm 0 cparasitic C=30f
chit_seen hit_seen 0 10f

* LEAKAGE
* Switches of the bench join the outputs to the summing nodes and cmfb to its settled value, so
* that vleak_p and vleak_n carry the leakage of each summing node at the operating point.
vfixture fixture 0 1
.model fixture sw vt=0.5 vh=0 ron=1 roff=1e15
sleak_p outn feed_p fixture 0 fixture
vleak_p feed_p sump 0
sleak_n outp feed_n fixture 0 fixture
vleak_n feed_n sumn 0
scm cmfb cm_settled fixture 0 fixture
bcm cm_settled 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(xintegrator.cmref)

* The operating point is taken as the first point of a short transient, which falls back to a
* transient operating point where the plain one fails.
.control
save i(vleak_p) i(vleak_n)
tran 1p 2p
let leak_p = i(vleak_p)
let leak_n = i(vleak_n)
let leak_p_pa = leak_p[0]*1e12
let leak_n_pa = leak_n[0]*1e12
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"
.endc
.end
