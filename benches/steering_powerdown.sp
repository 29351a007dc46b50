gleam-stretch power-down current of the steering cell alone, inputs as the controller holds them
.include ../build/netlist/steering.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CONTROLLER IN POWER-DOWN
* pd high, arm and run low, the CMFB phases low; a stray hit arrives from the front end.
vpd pd_source 0 {vddd}
rpd pd_source pd 2k
varm arm_source 0 0
rarm arm_source arm 2k
vrun run_source 0 0
rrun run_source run 2k
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 2k
vphi2 phi2_source 0 0
rphi2 phi2_source phi2 2k
vhit hit_source 0 pwl(0 0 50n 0 50.1n {vddd} 70n {vddd} 70.1n 0)
rhit hit_source hit 2k

* SUMMING NODES AND VCM
* The bias cell pulls vcm to vss in power-down, and the summing nodes follow it. The mirror's
* outputs are off and left open.
vsump sump 0 0
vsumn sumn 0 0
vvcm vcm 0 0

xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
chit_seen hit_seen 0 10f
cphi1_gated phi1_gated 0 10f
cphi2_gated phi2_gated 0 10f

.save i(vdd) i(vddd)
.tran 0.5n 200n

* MEASURES
.meas tran vdd_ua avg par('-i(vdd)*1e6') from=100n to=200n
.meas tran vddd_ua avg par('-i(vddd)*1e6') from=100n to=200n
.meas tran current_ua param='vdd_ua+vddd_ua'
.end
