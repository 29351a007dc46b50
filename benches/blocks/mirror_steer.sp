mirror and steering with the summing nodes held at vcm
.include ../../build/netlist/mirror.spice
.include ../../build/netlist/steering.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref_dac vdd iref_res 1.25u
rref iref_res iref 100k

* CONTROLLER INPUTS
vpd pd_src 0 0
rpd pd_src pd 2k
varm arm_src 0 pwl(0 0 50n 0 50.1n {vddd} 620n {vddd} 620.1n 0)
rarm arm_src arm 2k
vhit hit_src 0 pwl(0 0 100n 0 100.1n {vddd} 150n {vddd} 150.1n 0)
rhit hit_src hit 2k
vrun run_src 0 pwl(0 0 300n 0 300.1n {vddd} 640n {vddd} 640.1n 0)
rrun run_src run 2k

* SUMMING NODES AND DUMP HELD AT VCM
vsump sump 0 0.55
vsumn sumn 0 0.55
vvcm vcm 0 0.55
* CMFB phases held low, their gated copies unloaded
vphi1 phi1 0 0
vphi2 phi2 0 0

xmirror vdd 0 pd iref i1p i1n i2p i2n mirror
xsteer vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
chit_seen hit_seen 0 10f

.save v(vddd) v(hit) v(run) v(hit_seen) i(vsump) i(vsumn) i(vvcm) i(vdd) i(vddd) v(i1p) v(i1n) v(i2p) v(i2n)
.tran 0.1n 700n

.control
run
meas tran i_sump_charge avg i(vsump) from=150n to=290n
meas tran i_sumn_charge avg i(vsumn) from=150n to=290n
meas tran i_sump_early avg i(vsump) from=104n to=111n
meas tran i_sumn_early avg i(vsumn) from=104n to=111n
meas tran i_sump_rundown avg i(vsump) from=400n to=600n
meas tran i_sumn_rundown avg i(vsumn) from=400n to=600n
meas tran i_sump_idle avg i(vsump) from=60n to=95n
meas tran i_sumn_idle avg i(vsumn) from=60n to=95n
let i1p_ua = (i_sump_charge - i_sump_idle)*1e6
let i1n_ua = -(i_sumn_charge - i_sumn_idle)*1e6
let i2p_ua = (i_sumn_rundown - i_sumn_idle)*1e6
let i2n_ua = -(i_sump_rundown - i_sump_idle)*1e6
let factor = (i1p_ua + i1n_ua)/(i2p_ua + i2n_ua)
let factor_err_pct = (factor/64 - 1)*100
let idle_leak_na = (i_sump_idle + i_sumn_idle)*1e9
meas tran i_vcm_idle avg i(vvcm) from=60n to=95n
let dump_mismatch_ua = i_vcm_idle*1e6
meas tran idd avg i(vdd) from=150n to=290n
meas tran iddd_idle avg i(vddd) from=60n to=95n
let idd_ua = -idd*1e6
let iddd_idle_ua = -iddd_idle*1e6
meas tran v_i1p_charge avg v(i1p) from=150n to=290n
meas tran v_i1n_charge avg v(i1n) from=150n to=290n
meas tran v_i1p_min min v(i1p) from=95n to=400n
meas tran v_i1p_max max v(i1p) from=95n to=400n
meas tran v_i1n_min min v(i1n) from=95n to=400n
meas tran v_i1n_max max v(i1n) from=95n to=400n
meas tran vddd_level avg v(vddd) from=0 to=10n
let half = vddd_level/2
meas tran hit_to_charge trig v(hit) val=$&half rise=1 targ i(vsump) val=10e-6 rise=1
meas tran hit_to_sink trig v(hit) val=$&half rise=1 targ i(vsumn) val=-10e-6 fall=1
meas tran run_to_stop trig v(run) val=$&half rise=1 targ i(vsump) val=10e-6 fall=1 td=250n
meas tran hit_to_seen trig v(hit) val=$&half rise=1 targ v(hit_seen) val=$&half rise=1
let hit_to_charge_ps = hit_to_charge*1e12
let hit_to_sink_ps = hit_to_sink*1e12
let run_to_stop_ps = run_to_stop*1e12
let hit_to_seen_ps = hit_to_seen*1e12
let early_charge_pct = ((i_sump_early - i_sumn_early)/(i_sump_charge - i_sumn_charge) - 1)*100
echo "early_charge_pct = $&early_charge_pct"
echo "i1p_ua = $&i1p_ua"
echo "i1n_ua = $&i1n_ua"
echo "i2p_ua = $&i2p_ua"
echo "i2n_ua = $&i2n_ua"
echo "factor = $&factor"
echo "factor_err_pct = $&factor_err_pct"
echo "idle_leak_na = $&idle_leak_na"
echo "dump_mismatch_ua = $&dump_mismatch_ua"
echo "idd_ua = $&idd_ua"
echo "iddd_idle_ua = $&iddd_idle_ua"
echo "hit_to_charge_ps = $&hit_to_charge_ps"
echo "hit_to_sink_ps = $&hit_to_sink_ps"
echo "run_to_stop_ps = $&run_to_stop_ps"
echo "hit_to_seen_ps = $&hit_to_seen_ps"
.endc
.end
