gleam-stretch short hits, steering cell alone with ideal unit currents and the summing nodes held
.include ../build/netlist/steering.spice

.param width=20n t_arm=1n t_hit=4n t_run=10n
.param edge={min(100p, width)}
.param i1=20u i2={20u/64}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* UNIT CURRENTS
* Each carries the output capacitance of its drawn mirror branch: the extracted wiring (49 and
* 56 fF on i1p and i1n, 1.4 fF on i2p and i2n), the cascodes' drain junctions and their
* gate-drain overlap.
ii1p vdd i1p {i1}
ii1n i1n 0 {i1}
ii2p vdd i2p {i2}
ii2n i2n 0 {i2}
c1p i1p 0 150f
c1n i1n 0 150f
c2p i2p 0 3f
c2n i2n 0 3f

* CONTROL LINES
* 100 ps edges behind 2 kOhm, shorter for the narrowest pulses; the width is taken between the
* 50% points.
vpd pd_source 0 0
rpd pd_source pd 2k
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vddd})
rarm arm_source arm 2k
vhit hit_source 0 pwl(0 0 {t_hit-edge/2} 0 {t_hit+edge/2} {vddd} {t_hit+width-edge/2} {vddd} {t_hit+width+edge/2} 0)
rhit hit_source hit 2k
vrun run_source 0 pwl(0 0 {t_run-50p} 0 {t_run+50p} {vddd})
rrun run_source run 2k
vphi1 phi1 0 0
vphi2 phi2 0 0

* SUMMING NODES AND DUMP HELD
vsump sump 0 0.55
vsumn sumn 0 0.55
vvcm vcm 0 0.55

xsteering vdd vddd 0 pd hit arm run i1p i1n i2p i2n vcm sump sumn hit_seen phi1 phi2 phi1_gated phi2_gated steering
chit_seen hit_seen 0 10f
bhalf half 0 v=v(vddd)/2

.save i(vsump) i(vsumn) v(hit) v(half)
.tran 5p 8n 3.5n

* WIDTH SWEEP
* The charge starts when each summing-node current passes half of I1, and is taken from the
* hit's own 50% point. A pulse is lost when no charge current flows 2.5 ns after the hit. The
* last width is the full-width reference.
.control
let fine = 1e-12*vector(39)*10 + 20e-12
compose long values 500e-12 700e-12 1e-9 2e-9 3e-9 5e-9 20e-9
let count = length(fine) + length(long)
let width_all = vector(count)
let start_all = vector(count)
let index = 0
while index < count
  if index < length(fine)
    let width_now = fine[index]
  else
    let width_now = long[index - length(fine)]
  end
  let width_all[index] = width_now
  alterparam width = $&width_now
  reset
  run
  meas tran charge_p avg i(vsump) from=6.5n to=7n
  meas tran charge_n avg i(vsumn) from=6.5n to=7n
  meas tran hit_at when v(hit)=v(half) rise=1
  let start_now = -1
  if charge_p > 10u & charge_n < -10u
    meas tran start_p when i(vsump)=10u rise=1
    meas tran start_n when i(vsumn)=-10u fall=1
    let start_now = (start_p + start_n)/2 - hit_at
  end
  setplot const
  let start_all[index] = tran1.start_now
  destroy tran1
  let index = index + 1
end
print width_all start_all

* FIGURES
* The stated minimum hit width is 200 ps. A lost reference leaves runt_delay_ps unprinted, so the
* bench fails.
let reference = start_all[count - 1]
let minimum = 200e-12
let widest_lost = 0
let narrowest_converted = 1
let lost_above_minimum = 0
let delay_worst = 0
let index = 0
while index < count
  let width_now = width_all[index]
  if start_all[index] < 0
    if width_now > widest_lost
      let widest_lost = width_now
    end
    if width_now >= minimum - 1e-15
      let lost_above_minimum = lost_above_minimum + 1
    end
  else
    if width_now < narrowest_converted
      let narrowest_converted = width_now
    end
    if width_now >= minimum - 1e-15
      let change = abs(start_all[index] - reference)
      if change > delay_worst
        let delay_worst = change
      end
    end
  end
  let index = index + 1
end
let widest_lost_ps = widest_lost*1e12
let narrowest_converted_ps = narrowest_converted*1e12
let min_width_ps = minimum*1e12
print widest_lost_ps narrowest_converted_ps min_width_ps lost_above_minimum
if reference > 0
  let charge_start_ps = reference*1e12
  let runt_delay_ps = delay_worst*1e12
  print charge_start_ps runt_delay_ps
else
  echo "runt: the full-width reference hit was lost"
end
.endc
.end
