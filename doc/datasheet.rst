gleam-stretch datasheet
=======================

gleam-stretch is a per-channel fine-time interpolator for a silicon-microstrip readout chip in
IHP SG13G2. It measures the interval from a discriminator edge to the second rising edge of the
chip's 160 MHz clock (6.25 to 12.5 ns), stretches it 64 times in a dual-slope integrator and
counts the stretched interval on the same clock. The raw count gives, after a two-point
calibration, a 6-bit fine code with a 97.7 ps bin. The channel runs from 1.08 to 1.32 V and -20
to 85 C, converts hits at up to 50 kHz and is powered down between spills.

A hit steers the charge current I1 (20 uA) into the virtual grounds of a fully
differential folded-cascode OTA with two 2 pF cap_cmim feedback capacitors. From the second
clock edge after the hit (E2), the rundown current I2 = I1/64 discharges the same capacitors, and
the controller counts clock cycles until the comparator fires. Both slopes use the same
capacitors, so the stretch factor is the ratio of unit devices in the mirror bank.

Block diagram
-------------

::

               +- vbn vbp vcn vcp vcm +-------------------------+--------------------------+
               |                      | vcm                     |                          | vbn
             bias                     v                         v                          v
   iref ------> mirror --I1, I2--> steering --sump, sumn--> integrator --outp, outn--> comparator
                                    ^    |                     ^                          |
   hit -----------------------------+    | hit_seen            | reset, phi1, phi2        | cmp
                                         v                     | (phases through the      v
   clk, rst_n, pd_req ----------> controller ------------------+  steering's hold)   controller
                                         |   pd, arm, run to the steering cell, pd to every cell
                                         v
                             code, valid, overflow, mark

The controller (``rtl/controller.sv``) is synthesisable SystemVerilog. It holds the only clock of
the channel; the analog cells take none, so nothing in them toggles in power-down.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - Analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - Supply of the steering logic, same range
   * - iref
     - in
     - 1.25 uA into the pin from the chip's bias DAC; it keeps flowing in power-down
   * - hit
     - in
     - Discriminator output; the rising edge is the hit, which must stay high for at least
       200 ps
   * - clk
     - in
     - 160 MHz clock of the controller
   * - rst_n
     - in
     - Chip reset, asserted asynchronously, released through a two-flop synchroniser
   * - pd_req
     - in
     - Power-down request from the chip, synchronous to clk
   * - code[7:0], valid, overflow
     - out
     - Raw rundown count, valid for one cycle; overflow with code 255 when the comparator has
       not fired after 255 cycles
   * - mark
     - out
     - High for exactly the cycle that starts at E2; the chip latches its coarse time with it

hit_seen, cmp, pd, arm, run, reset, phi1 and phi2 join the analog cells to the controller inside
the channel.

Electrical characteristics
--------------------------

Conditions are the three corners of the specification: typ (tt, 1.2 V, 25 C), slow_cold (ss,
1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs), with vddd equal to vdd.
Min and max are taken over the three corners, typ is the typ corner. Every transistor, model,
logic and flow figure comes from ``.ci/run`` on a fresh clone of commit ea730b6 (``signoff run
signoff/interpolator.toml`` inside ``make check``). The integrator's own margin and the OTA gain
stay from ``signoff run signoff/integrator.toml`` and the stability bench at commit 2e610d3, before
the mirror and the steering cell were drawn. The source column says what was simulated:

* T: transistors, with the integrator, the mirror and the steering cell extracted from their
  layouts (capacitance only, parallel fingers joined), the bias cell and the comparator as
  schematics with estimated wire loads, and the controller co-simulated as RTL
* S: transistors of the bias cell and the drawn mirror alone, a woken pair beside a twin that
  never powered down (``benches/wake_settle.sp``)
* M: the real-number model, with every parameter from block runs of the same transistors at the
  same corner, and the noise estimate from ``.noise`` as a seeded jitter
* E: estimate from ``.noise`` on the same transistors
* F: the controller through the kit's stock OpenROAD flow, timed at the slow and fast corners with
  a 5% derate

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 8 15 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Bin, from the end phases' crossings before quantization
     - 97.74
     - 97.74
     - 97.81
     - ps
     - 94.8 to 100.6 at typ, 91.8 to 103.6
     - T
   * - Time error at the earlier interior phase, after two-point calibration at the same corner
     - -1.70
     - -0.02
     - 0.90
     - ps
     - within 35
     - T
   * - Time error at the later interior phase, after two-point calibration at the same corner
     - -2.25
     - 0.32
     - 1.21
     - ps
     - within 35
     - T
   * - Largest distance of a hit's code from the window that its own comparator crossing sets,
       five hits
     - 0
     - 0
     - 0
     - count
     - at most 0
     - T
   * - Drift of the crossing offset over 4 us, the first hit's interval repeated less the first
       hit
     - -0.42
     - -0.42
     - 2.21
     - ps
     - none, printed
     - T
   * - Stretch-factor spread, sigma/mean of 12 mismatch samples
     - 0.90
     - 1.05
     - 1.14
     - %
     - at most 3
     - T
   * - Charge current I1p + I1n, nominal devices
     - 38.64
     - 39.13
     - 39.34
     - uA
     - 36 to 44 (plan 2 x 20 uA)
     - T
   * - Differential loop phase margin, integrating
     - 70.8
     - 70.8
     - 73.4
     - deg
     - at least 55
     - T
   * - Differential loop phase margin, reset closed
     - 65.2
     - 65.2
     - 66.3
     - deg
     - at least 55
     - T
   * - Common-mode loop phase margin, phases frozen
     - 86.5
     - 88.3
     - 89.2
     - deg
     - at least 55
     - T
   * - Common-mode loop phase margin, phi2 closed
     - 77.1
     - 77.1
     - 84.9
     - deg
     - at least 55
     - T
   * - Integrator alone, lowest loop margin (commit 2e610d3)
     - 64.4
     - 64.6
     - 65.6
     - deg
     - at least 55
     - T
   * - OTA DC gain, reset closed and integrating (commit 2e610d3)
     - 53.8, 49.6
     - 55.0, 53.6
     - 55.0, 53.6
     - dB
     - aim 60
     - T
   * - Code of a hit 1 us after power-down release, less the code of the same hit on a settled
       channel that never powered down
     - 0
     - 0
     - 0
     - LSB
     - within 1
     - T
   * - The same difference before quantization, from the comparator crossings
     - -0.012
     - -0.012
     - 0.057
     - LSB
     -
     - T
   * - Mirror currents 1 us after power-down release, against a channel that never powered down,
       largest error from 1 us on
     - 0.37
     - 0.37
     - 1.08
     - %
     - at most 0.1, not met
     - S
   * - Bias start-up, latest of three starts
     - 165
     - 189
     - 231
     - ns
     - at most 500
     - T
   * - Power, static plus one conversion at 50 kHz
     -
     - 0.326
     -
     - mW
     - at most 1.5 at typ
     - T
   * - Power-down current (vdd, vddd, iref)
     - 1.27
     - 1.30
     - 1.86
     - uA
     - at most 5
     - T
   * - Conversion after 50 us of armed idle, hit-time error from leakage
     - -0.27
     - -0.27
     - 1.11
     - ps
     - within 35
     - T
   * - INL after calibration, by code density
     - 0.051
     - 0.051
     - 0.106
     - LSB
     - at most 1
     - M
   * - DNL, by code density
     - 0.026
     - 0.026
     - 0.030
     - LSB
     - at most 0.3 at typ (stretch)
     - M
   * - Time error rms over 16 phases, quantization and noise included
     - 29.1
     - 30.3
     - 31.4
     - ps
     - at most 40 at typ (stretch)
     - M
   * - Interpolated time, model against transistors, largest difference of five hits
       (slow_cold from ``make agreement`` at commit 3ebf42e)
     - 4.5
     - 4.5
     - 9.9
     - ps
     - at most 24 at typ, held to 24 at the other corners
     - M, T
   * - Stretch factor from the kept charge and the rundown
     - 63.90
     - 63.95
     - 63.95
     -
     -
     - M
   * - Single-conversion noise at t_int = 12.5 ns
     - 10.89
     - 11.11
     - 11.98
     - ps rms
     - plan 9
     - E
   * - Controller routing violations
     -
     - 0
     -
     -
     - 0
     - F
   * - Controller worst setup slack, slow and fast corner
     - 0.179
     -
     - 0.368
     - ns
     - at least 0
     - F
   * - Controller worst hold slack, slow and fast corner
     - 0.075
     -
     - 0.178
     - ns
     - at least 0
     - F
   * - Controller size
     -
     - 272 cells, 4650 um2
     -
     -
     -
     - F

The per-hit code check, the idle row and the mirror-current row are rows of our own
configuration. The conversion bench converts five hits on a channel whose pd pin is held low, so
it starts settled from its operating point: the lower interior phase, the early and the late end
phase, the upper interior phase, and the first interval again 4 us later. Each hit's code less
its own crossing, less the comparator path's delay and the controller's latency, lies between
0.27 and 0.94 of a count over the corners, inside the window [0, 1) with its 0.01 margin. The
drift is the repeated hit's crossing offset less the first hit's, in hit time, and the bench
prints it without a limit.

The mirror-current row is not met and is open in ``signoff/pending``. The filter resistors of the
mirror's gate lines carry the gate leakage of the units, so in a settled channel the filtered
PMOS line sits 0.33 to 0.90 mV from its diode. The wake bypass shorts the resistors, and a woken
line takes that offset on only with the filter's own 5 to 9 us (``doc/design_notes.rst``,
Mirror). I1 and I2 share the lines, so a hit after a wake-up still converts to the settled
channel's code (Power and power-down).

The logic bench around the model (``tb/logic_tb.sv``) reports no failed check and no unknown
output after reset. With the three drawn cells the model's crossings differ from the
transistors' by -2.1 to -4.5 ps of hit time at typ over the conversion bench's five hits, noise
off, a common offset that calibration removes. Before the mirror and the steering cell were drawn
they differed by 0.1 to 1.7 ps at typ, 0.9 to 9.9 ps at slow_cold and 2.0 to 9.0 ps at fast_hot,
and a hit 30 ps inside each end of the model's window ended its charge at the same clock edge in
both views (``make agreement`` at commit 3ebf42e, ``doc/agreement.rst``, not rerun since).
The transistors run the conversion deck in two parts side by side: the first two hits, and the
last three moved earlier by 40 CMFB phase periods. The first part's crossings lie within 0.011
period (1.1 ps of hit time) of the same hits in the five-hit deck; up to that time the two runs
differ only in tstop, which sets ngspice's time steps. The specification states the agreement at
typ, and ``doc/agreement.rst`` holds the other two corners to the same 24 ps. The figures of the
model bench at the three corners, from which the min and max above are taken, are INL 0.051,
0.106 and 0.053 LSB, DNL 0.026, 0.027 and 0.030 LSB and rms 30.3, 29.1 and 31.4 ps at typ,
slow_cold and fast_hot.

Conversion
----------

The sequence runs on the 160 MHz clock (T = 6.25 ns). Times are at typ from the model's block
runs (the model bench of ``.ci/run`` at commit ea730b6; the comparator delays at commit 6ee8cff).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Timing
   * - Wake
     - pd falls at the first clock edge after pd_req falls. Reset is held and the CMFB phases run
       for 128 cycles (800 ns), then arm rises. A hit 1 us after release converts to the code of
       the same hit on a channel that never powered down (wake_code), although the mirror
       currents are then still up to 1.08% off (Power and power-down).
   * - Hit
     - The hit capture flop takes the rising edge of hit while arm is high, starts the charge at
       once and passes the hit to the controller as hit_seen. A hit that is already high when arm
       rises is not taken. The minimum hit width is 200 ps (Short hits).
   * - Charge
     - Lasts from the hit to E2, the second rising clock edge that the controller's hit
       synchroniser sees after hit_seen. The accepted intervals form a window one period wide,
       6.488 to 12.738 ns at typ (6.638 to 12.888 ns at slow_cold, 6.418 to 12.668 ns at
       fast_hot). It is shifted from (T, 2T] by the hit path's delay less the clock path's, each
       from its pin to the crossing that the controller's input bridge sees.
   * - Rundown
     - run rises at E2 and mark is high for the cycle that starts at E2. The comparator fires
       29.2 ns after the output crosses its threshold of -16.3 mV (35.4 ns and -13.0 mV at
       slow_cold, 24.1 ns and -21.3 mV at fast_hot). The count stops at the first low of its
       synchronised output, at least 8 cycles after E2, or at 255 with overflow.
   * - Clear
     - valid is high for one cycle with the code, arm falls with it, run falls and reset closes a
       cycle later, and reset opens with arm rising 16 cycles after that.
   * - Idle refresh
     - An armed channel with no hit for 8000 cycles (50 us) drops arm, resets for 16 cycles and
       re-arms. A hit latched as arm falls is lost.

The raw code grows by 64 counts per clock period of interval, from 84 to 148 over the window at
typ. The conversion bench's intervals of 7.28, 8.65, 10.12 and 11.49 ns give 91, 105, 120 and 134
at every corner. The hit time is the edge marked by
mark less the calibrated interval of the code (``scripts/calibrate.py``). The calibration holds at
the supply and temperature at which it was taken, because its offset moves with both, so it is
repeated when either moves.

The dead time from a hit to the next arm is t_int + (code + 18) T, 0.84 us on average over the
window and 1.04 us at the longest code at typ. A non-paralysable dead time tau loses n tau / (1 +
n tau) of a Poisson rate n, which is 4.0% of hits at 50 kHz (4.9% with the longest dead time).

Short hits
----------

The hit clocks a flop in the steering cell, so a hit has to stay high only until the flop's
slave has taken the edge. Once it has, the charge starts the same way whatever the width. We
state a minimum hit width of 200 ps at every corner, between the 50% points of 100 ps edges
behind 2 kOhm. The steering cell alone, drawn and extracted, with ideal unit currents loaded by
the drawn mirror's output capacitance and the summing nodes held (bench ``runt``, ``signoff sim
signoff/steering.toml runt --corner C`` at commit dc92bea), sweeps the width in 10 ps steps from
20 to 400 ps and then 0.5, 0.7, 1, 2, 3, 5 and 20 ns:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Widest lost pulse (ps)
     - 100
     - 140
     - 60
   * - Narrowest converted pulse (ps)
     - 110
     - 150
     - 70
   * - Largest change of the charge start against a 20 ns hit, from 200 ps up (ps, row
       runt_delay, at most 5)
     - 0.27
     - 0.88
     - 0.47
   * - Charge start after the hit's 50% point, 20 ns hit (ps)
     - 441
     - 693
     - 321

Every swept width from 200 ps up converts at every corner (row short_hit_capture). A
time-over-threshold front end near its threshold gives short pulses whose width follows the
amplitude, so the crossing's change with hit width is a walk. The whole channel converts three
hits of one interval (8.65 ns) and phase state, 0.3, 1 and 3 ns wide, and the same three hits
20 ns wide in a second deck, and compares them hit by hit (bench ``walk``, ``.ci/run`` at commit ea730b6):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change of the hit time read from the crossing, against the same hit 20 ns wide (ps)
     - typ
     - slow_cold
     - fast_hot
   * - Hit of 0.3 ns
     - 0.59
     - 3.61
     - 0.39
   * - Hit of 1 ns
     - 0.79
     - -0.21
     - -0.20
   * - Hit of 3 ns
     - -0.58
     - 5.34
     - -0.11

The row hit_width_walk, a stretch row of our own at 5 ps, is missed at slow_cold and stands in
``signoff/pending``.

At slow_cold the walk lies within the simulation's resolution. The same 20 ns deck moved its
crossings by up to 5.1 ps of hit time when only the transient's step changed from 0.5 to 0.4 ns
(``doc/design_notes.rst``, Benches).

Power and power-down
--------------------

The power row counts vdd, vddd and the iref pin as drawn from the 1.2 V supply: the static power
of the armed channel plus one conversion's energy at 50 kHz. A conversion costs slightly less than
the same time spent armed, because the CMFB phases stop during it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (transistors, integrator, mirror and steering extracted)
     - typ
     - slow_cold
     - fast_hot
   * - Static power while armed (uW)
     - 326.3
     - 209.6
     - 516.3
   * - Conversion energy beyond idle (pJ)
     - -1.12
     - -1.06
     - -1.22
   * - Power at 50 kHz (mW, row power at typ only)
     - 0.326
     - 0.210
     - 0.516
   * - Power-down current, vdd + vddd + iref (uA)
     - 1.30
     - 1.27
     - 1.86

iref keeps flowing in power-down (1.25 uA), because the chip's bias DAC stays on between spills,
and it is counted in the power-down current. The controller's clock buffer and logic are not in
these figures. The flow (``flow/``) runs only the slow and fast corners, so it reports no typical
power of the controller, and none is stated here.

The channel has not settled when it first converts after a wake-up. The bias starts within
231 ns, but the mirror's filtered gate lines take the offset that the units' gate leakage drops
across the filter resistors only with the filter's own time constant of 5 to 9 us, so 1 us after
release the mirror currents are still 0.37, 1.08 and 0.50% off those of a channel that never
powered down (typ, slow_cold, fast_hot), against the 0.1% of our row. The row is not met and is
open in ``signoff/pending``. I1 and I2 sit on the same lines and move together, so the hit at
1 us converts to the same code as on the settled channel at every corner, and its crossing
differs by at most 0.057 LSB. vcm 700 ns after release is 1.13, 1.37 and -0.89 mV from the
channel held awake, against the plan's 1 mV, which typ and slow_cold miss. It is open in
``signoff/pending`` as well.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Wake-up figure
     - typ
     - slow_cold
     - fast_hot
   * - Code of the hit 1 us after release, woken and held awake (wake, T)
     - 112, 112
     - 112, 112
     - 112, 112
   * - Its crossing less the held-awake channel's, before quantization (LSB, wake, T)
     - -0.012
     - 0.057
     - 0.004
   * - vcm at 700 ns after release less the held-awake channel's (mV, wake, T)
     - 1.13
     - 1.37
     - -0.89
   * - Mirror currents from 1 us after release on, largest error against a twin that never
       powered down (%, wake_settle, S)
     - 0.37
     - 1.08
     - 0.50
   * - I1p and I1n errors at 1 us (%, wake_settle, S)
     - 0.37, 0.12
     - 1.08, -0.05
     - 0.02, 0.50
   * - Bias start-up, latest of three starts (ns, startup, T)
     - 189
     - 231
     - 165

The wake bench runs the woken channel and the same channel held awake in two decks
(``scripts/wake_bench.py``), each with the co-simulated controller.

Noise
-----

ngspice's transient is silent, so the rows see no noise. The single-conversion noise is an
estimate from ``.noise`` (``doc/noise.rst``): the comparator, the OTA, the bias lines, the I1 and I2
units over their windows, each mirror gate line as a frozen error over the charge, and reset kT/C,
referred to hit time at t_int = 12.5 ns. The model bench runs the same ``.noise`` decks at each
corner and splits the estimate into three parts, which the model scales with the hit's interval
and adds as one seeded Gaussian jitter per conversion:

* fixed: the comparator, the OTA, the bias lines and reset kT/C, taken once per conversion
* white: the I1 and I2 units' own noise, averaged over the charge and the rundown, scaled by the
  square root of t_int / 12.5 ns
* frozen: the mirror's gate lines over the charge, scaled by t_int / 12.5 ns

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Noise estimate from ``.noise`` (ps rms at hit time, t_int = 12.5 ns)
     - typ
     - slow_cold
     - fast_hot
   * - Single conversion
     - 11.11
     - 10.89
     - 11.98
   * - Fixed part
     - 5.26
     - 5.03
     - 6.65
   * - White part
     - 9.47
     - 9.38
     - 9.59
   * - Frozen part
     - 2.44
     - 2.30
     - 2.71

The plan's budget is 9 ps rms. The white part, the units alone, is 9.38 to 9.59 ps against their
5 ps share, which the plan's I1, charge time and unit gm/Id put out of reach. ``doc/noise.rst`` has
the analysis and three recorded attempts, and the figure stays open in ``signoff/pending``.

Linearity
---------

The model bench (``signoff sim signoff/interpolator.toml model --corner C``) takes every
parameter of the model from block runs at the same corner. One charge run on a channel that never
powers down, started from its settled operating point, gives the charge that the integrator keeps
at five charge intervals, the drop of the rundown every 100 ns over 900 ns, the reset's settling,
and the comparator's threshold in place, set so that the model's decision falls where the run's
own first rundown made the comparator fall. A run of the comparator alone, its inputs centred on
the bias cell's vcm through 1 kOhm, gives the delay at the rundown slope. The controller's block
run gives the hit and clock paths to the crossing that its input bridge sees, and with them the
window of accepted hits. The summing-node leakage and the noise estimate come from runs of their
own. The bench then converts 65,536 hits spread uniformly over one clock period of hit phase, 64
hits spread over one bin at each end phase for the two-point calibration, and 16 phases for the
rms error. The INL and DNL come from code density (``scripts/density.py``) after the calibration
(``scripts/calibrate.py``); both include the noise estimate. The model's bin is 97.77, 98.02 and
98.02 ps at typ, slow_cold and fast_hot, and its worst INL is 0.106 LSB at slow_cold (the model
bench of ``.ci/run`` at commit ea730b6).

The transfer curve and the linearity below are from the model at typ, plotted at commit 8764d2b
from the block runs of commit b59dbdd, which still woke the channel in the charge run. Their
captions state the figures of that run (worst INL and DNL 0.041 LSB).

.. image:: model_transfer.png

.. image:: model_linearity.png

Waveforms
---------

.. image:: conversion_waveform.png

.. image:: wake_waveform.png

Both waveforms are transistor runs at typ with the integrator extracted, made at commit b59dbdd
on the circuits of commit 2e610d3, before the sinks' feeder moved ahead of the gate filter and
before the conversion bench held the channel awake. ``make plots`` makes them with
``scripts/plot_transistors.py``, and the two model plots above with ``scripts/plot_model.py`` from
the model bench's hits at typ. The first is the conversion bench's first hit: the charge, the
rundown, the comparator's decision and the reset that follows. The second is the wake bench of
that commit: pd is released at 0.3 us, vcm is pushed up while the sources come up before the
sinks, and a hit converts 1 us after release and another 4 us after release. That bench took the
second hit as the settled one, although the channel had not settled by then either. The present
wake bench compares the first hit with the same hit on the channel held awake (Power and
power-down).

Layout
------

.. image:: integrator_layout.png

The integrator is drawn by ``layout/integrator.py`` from the kit's PCells: 80 um x 108.7 um
(8696 um2), clean in the kit's DRC decks, with 52 devices and 19 ports matched in LVS and 340 fF of
wiring capacitance (``signoff run signoff/integrator.toml``). Every bench simulates it extracted
(capacitance only). The input pair is in common centroid with dummies, the two halves mirror
each other about the vertical centre line, and the summing nodes stay in the lower half, away
from the phase and reset lines.

.. image:: mirror_layout.png

The mirror (left, beside the integrator at the same scale) is drawn by ``layout/mirror.py``:
247.1 um x 70.1 um (17319 um2), clean in the kit's DRC deck, with 48 devices and 8 ports matched
in LVS and 1323 fF of wiring capacitance (``signoff run signoff/mirror.toml``, ``.ci/run`` at commit ea730b6). Each
polarity has one array of 15 x 7 single-finger units with the I2 unit at the centre, the 64 I1
units around it and a ring of dummies, and the cascodes above in the same map. The outputs leave
on the top edge. Alone, each output held at 0.55 V through a copy of its steering switch, the
drawn mirror's stretch factor spreads by 1.32, 1.49 and 1.15% (sigma/mean of 12 mismatch samples at
typ, slow_cold and fast_hot, row stretch_spread of ``signoff/mirror.toml``, at most 3%).

.. image:: steering_layout.png

The steering cell is drawn by ``layout/steering.py``: 36.2 um x 33.2 um (1200 um2), clean in the
kit's DRC deck, with 88 devices and 19 ports matched in LVS and 104 fF of wiring capacitance
(``signoff run signoff/steering.toml``, ``.ci/run`` at commit ea730b6). The switches sit on the top edge as a mirror
image about the summing-node pair, and each summing node carries the same PMOS and NMOS drain
area (0.760 and 0.380 um2). The drivers, the capture flop and the receivers sit below on vddd.
Its power-down current alone, inputs as the controller holds them, is 0.002, 0.0002 and 0.106 uA at typ, slow_cold and fast_hot (row
powerdown_current, at most 5 uA).

Every bench of the channel simulates the three drawn cells extracted, each device's parallel
fingers joined into one device with their total width and junction areas
(``scripts/merge_fingers.py``). The bias cell and the comparator are still schematics with
estimated wire loads.

Changes from the original design
--------------------------------

The design starts from the analog clock interpolator of the thesis "A Charge and Time Encoder
for the Microstrip Sensors of the PANDA Experiment at FAIR" (chapter 4). It charges a capacitor
through a single-ended cascode from a two-branch current generator (section 4.2), holds the
level, transfers it to a second capacitor and runs it down with a Wilkinson ADC (sections 4.3
and 4.4). We keep the two-branch current generator, the time-to-amplitude conversion and the
Wilkinson rundown, and change the following.

* **Charge into virtual grounds.** The cascode's finite gain and output resistance bend the ramp,
  and the thesis finds the recharging ramp bending near the baseline at its slow corner (section
  5.3). At 1.2 V a single-ended cascode has no headroom left. Both currents now flow into the
  virtual grounds of a fully differential folded-cascode OTA with switched-capacitor common-mode
  feedback on cap_cmim, so the sources see a drain voltage that moves by millivolts.
* **One capacitor for both slopes.** The thesis sets its stretch by two capacitors and two
  currents (C2 = 4 C1 and I1 = 32 I2, section 4.1), with a transfer phase between them. Here the
  charge and the rundown use the same Cf, so the stretch factor is the ratio of unit devices
  (64 to 1) and the transfer phase is gone.
* **Continuous-time comparator.** A band-limited preamplifier with a built-in threshold of about
  -15 mV replaces the clocked latch, so the analog cells take no clock.
* **A bin of 97.7 ps.** The specification asks for a 6-bit fine code over one 6.25 ns period,
  twice the thesis's bin, which halves the rundown for the same ratio of currents.
* **Power-down and wake-up.** The channel is powered down between spills, with iref kept on and a
  filtered, bypassed wake-up of the mirror's gate lines. 1 us after release the mirror currents
  are still 0.37 to 1.08% off a channel that never powered down, against our own 0.1%, because
  the filter resistors carry the units' gate leakage. The codes of a hit then match the settled
  channel's.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Thesis
     - gleam-stretch
   * - Ramp linearity
     - 0.13% fit error of the conversion time against the charge time (section 5.3)
     - INL 0.05 to 0.11 LSB of 64 codes (model) and time errors within 2.3 ps over a 4.2 ns span after calibration (transistors)
   * - Amplifier gain, typical
     - 1250 (62 dB) (section 5.2)
     - 55.0 dB in reset, 53.6 dB while integrating (stability bench, typ, commit 2e610d3)
   * - Amplifier gain, slow corner
     - 860 (58.7 dB) (section 5.2)
     - 55.0 dB in reset, 49.6 dB while integrating (slow_cold, commit 2e610d3)
   * - Bin
     - 48.75 ps (section 4.1)
     - 97.74 ps at typ (97.74 to 97.81 ps over the corners)
   * - Power
     - about 4 mW per channel as a requirement for the whole channel (section 3.6)
     - 0.326 mW at typ for the interpolator alone, controller not included

Our OTA has less gain than the thesis's amplifier. Because the currents flow into virtual
grounds and both slopes share one capacitor, the gain sets only how far the summing nodes move,
and the time errors after calibration stay within 3 ps.
