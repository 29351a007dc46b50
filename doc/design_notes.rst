Design notes
============

Each entry is a failure met while the channel was built, with its cause and the fix that was
kept. Figures name the bench and corner that showed them, on the schematic unless an entry says
that the integrator was extracted.

Mirror
------

* **PMOS sources in triode at slow_cold.** A stacked-diode bias for the PMOS cascodes left
  0.40 to 0.46 V across the sources, which pushed the cascodes into triode. The cascode gate now
  comes from a stack with a weak long device at the bottom (1 um x 4 um), which holds the sources
  at 0.25 to 0.30 V.
* **7.4 uA in power-down.** Pulling the PMOS cascode line low in power-down turned its own
  diode stack fully on. A series switch now opens the stack's diode connection.
* **Wake-up kick on the iref line.** With the sinks on the iref gate line, 85 units leaving triode
  kicked it by 40 mV, and it was still 2.7% off 600 ns after release (about 12% of current). The
  kick grows with channel length squared, so the unit-area rule leaves no room to shrink it. The
  sinks now have a gate line of their own, fed from the PMOS line, which also keeps them off
  until the sources run.
* **Sinks starved at slow_cold.** The NMOS-only power-down switch on the sink cascode line
  (0.66 V) had 0.42 V of gate drive, and I1n fell to 11.5 uA. It is a transmission gate now.
* **Gate-line noise frozen over the charge.** The unit gate lines had 0.7 to 1.7 MHz of bandwidth,
  and their noise (the bias DAC's among it) came to 13 to 14 ps of a single conversion
  (``doc/noise.rst``, estimate from ``.noise``). The unit gates now sit behind rhigh filters with a
  bypass that a wake timer inside the mirror holds closed for 0.63 to 0.68 us after pd falls.
* **MOS pseudo-resistors as filters.** The kit model was erratic above about 20 um of length at
  0.15 to 0.3 um of width, and gate tunnelling of the on-devices offset the lines. The filters are
  rhigh.
* **Bypass too weak at slow_cold.** Minimum-length bypass switches at mid-rail with 1.08 V of drive
  left the lines 3 to 4% off at the wake hit. They are 1 um long, where VT is lower, and the PMOS
  is 1 um wide, because a 4 um one injected about 5 fC (a 2.4% step) as it opened.
* **Wake timer and the operating point.** A timer that discharged a precharged capacitor left the
  bypass open on a cold start. A cascode on iref in the timer broke an operating point, a latch
  in it made the wake bench's fail at slow_cold, and a long-channel first inverter the stability
  bench's. The timer now charges up from pd release through a copy of one ngate unit, with an
  inverter and no latch. Its inverters have since become long-channel, for slow bypass edges (see the
  entry on the currents after a wake-up); the stability bench's operating points still converge.
* **vcm pushed to the rail at wake-up.** The sources come up before the sinks by design, and
  their 20 uA went into the dump, which the vcm follower can sink only 6 uA of. In the wake
  bench at slow_cold vcm stood at 1.04 V from 150 to 300 ns after release and came down only
  when the sinks' gate line, slewed by the 5 uA PMOS copy into about 6 pF of sink gates, reached
  its level near 450 ns. It then undershot by 5 mV and was still 1.22 mV off at 700 ns (1.23 mV
  at fast_hot) against the plan's 1 mV. The PMOS copy and the sinks' diode now have 32 units
  (10 uA, the unit current unchanged), and vcm leaves the rail about 50 ns sooner. The rest of
  the error came from the bypass: the filtered lines carry the units' gate leakage through the
  filter resistors, so vcm with the bypass closed sits about 1.5 mV below its settled value at
  slow_cold, and the opening itself leaves a dip of about 1.2 mV for some 50 ns at fast_hot. With
  the 0.44 pF timer the bypass opened at 683 to 729 ns, across the 700 ns check (0.71 mV off at
  slow_cold and 1.04 mV at fast_hot). Copies of the wake bench (integrator extracted) with 0.39, 0.41, 0.425 and 0.47 pF
  put the opening at 647 / 609, 674 / 633, 702 / 658 and 786 / 734 ns (slow_cold / fast_hot), and
  vcm 0.44 / -0.33, 0.13 / -0.39, 0.36 / -0.43 and -1.26 / 0.15 mV off at 700 ns. The timer is
  0.41 pF: the bypass opens 0.63 to 0.68 us after pd falls, after the PMOS gate line has settled
  at 600 ns and early enough that vcm is back by 700 ns.
* **Currents 1 to 2% high for microseconds after a wake-up.** A bench of bias and mirror woken
  beside a twin that never powered down (``benches/wake_settle.sp``, outputs held at each bias
  cell's own vcm) put the PMOS currents 1.18, 1.49 and 1.14% and the NMOS ones 1.13, 0.60 and
  1.90% above the twin's at 1 us after release (typ, slow_cold, fast_hot), still 0.9% at 4 us
  at typ. Three causes add up:

  - The filter resistors carry the gate leakage of the units, which offsets each filtered line
    from its diode in the settled channel. In the twin the PMOS line sits 0.81, 0.50 and
    1.35 mV above pgate, and the sinks' line 0.14, 0.06 and 0.33 mV below ngate_out. The bypass
    shorts the resistor, so a woken line starts from the diode and takes the offset on only
    with the filter's own time constant (5 to 9 us). The offset scales with the gate area on
    the line and with R, and it is the same on I1 and I2.
  - The sinks' feeder (M18) took its gate from the filtered PMOS line, so the sinks' diode
    inherited every error of that line, 0.96 mV of ngate_out at typ and 1.78 mV at fast_hot
    50 ns before the bypass opened.
  - The bypass opened with minimum-length inverters, and the fast edge left 0.3 to 0.4 mV of
    switch charge on the PMOS line at slow_cold.

  We tried three changes, each with the woken-and-twin bench at the three corners. (1) M18 takes
  its gate from pgate, ahead of the filter. Its 144 um2 of gate leave the filtered line, whose
  offset falls to 0.54, 0.33 and 0.90 mV, and the sinks no longer follow the PMOS line. The
  worst error became 0.66, 1.41 and 0.25%. (2) The bypass inverters are 0.5 um x 8 um, so the
  switches open over tens of nanoseconds and their charge flows back to the diodes. The worst
  error became 0.29, 1.09 and 0.59%. Opening the bypass later as well (0.54 pF timer, 0.80 to
  0.91 us) gave 0.11, 0.87 and 0.48%, but at slow_cold it opens 90 ns before the wake hit, so
  the timer stays at 0.41 pF. (3) A quarter of each filter resistor with 4 pF of cap_cmim on
  each line quarters the offset at the same time constant. The 5 uA feeder then cannot charge
  the extra capacitance within the bypass window, and the currents were 18 to 86% off at 1 us.
  Changes (1) and (2) are kept.

  What remains is the leakage offset, which no bypass can carry through a power-down: the
  offset is I_leak R and the settling is R C, so meeting 0.1% (77 uV of PMOS line at the units'
  gm/Id of 13) needs R a tenth to an eighteenth of today's. With the gates alone as C the
  filter would then cut the line noise at 0.5 to 0.9 us instead of 9 us, and the gate-line
  noise that the filter removed (13 to 14 ps in the first cut) would return in part. Keeping
  the time constant needs 20 to 40 pF of capacitor on each line, more area than the integrator,
  and a larger wake current to charge it. The row ``wake_settle`` stays open at 0.29, 1.09 and
  0.59% (``signoff sim signoff/interpolator.toml wake_settle --corner C``, schematic).
* **I1n output resistance.** The sinks reach only about 3.7 MOhm, because the NMOS model keeps a
  high output conductance even at 7 um. The ratio is unaffected, since every sink shares one
  drain voltage at the virtual ground.

Integrator
----------

* **Output common mode 17 mV off.** The refresh capacitors were first charged to vbn, and the
  bias cell's vbp and vbn units do not agree exactly. The top sources carry twice the sink
  current, so their mismatch doubles at the sinks. An eighth-scale replica of the OTA's current
  balance now gives the voltage that cmi needs (cmref). The worst loop state is 2.3 mV off at
  fast_hot (stability bench).
* **DC gain 51 dB** with the pair and the NMOS cascodes at 0.5 um. At 1 um both give 55 dB, still
  short of the 60 dB aim. The NMOS side limits it, and longer sinks and cascodes (up to 4 um)
  gained little. A gain-boosted NMOS cascode is the likely fix, at about 0.05 V of output range.
  The conversion bench sees the shortfall as a few ps of time error at slow_cold.

Whole channel
-------------

* **No operating point at slow_cold.** The refresh-capacitor plates float between open switches,
  and in power-down the summing nodes and outputs see only off devices. Gmin and source stepping
  failed and the transient fallback stopped with a time step too small. Two changes fixed it:
  every configuration sets ``rshunt=1e12`` (0.5 pA at vcm, 0.3 mV per ms on 2 pF), and the
  controller asserts pd combinationally while rst_n is low, so the channel starts powered down
  and wakes through its own start-up. signoff still notes that some operating points converged
  only through the transient fallback, which is expected for a channel that starts in power-down.
* **Stretch factor read 1% low at slow_cold.** The first stretch bench took the factor from output
  slopes, and within a 12 ns charge the OTA has not settled to the 20 uA step (about 5 ns at
  slow_cold). The factor is now the ratio of the source currents, each read by a bench ammeter
  while it flows into the summing nodes. The slope ratio is still printed (``slope_factor``).

Steering and stretch bench
--------------------------

* **Time error moved with the CMFB phase state.** With the four conversion hits placed at
  different phase states, the interior errors moved from -2.3 and -1.1 ps to 5.3 and 3.0 ps at
  typ (``signoff sim signoff/interpolator.toml conversion --corner typ``, schematic). The
  controller stops the phases one cycle after the hit, so a phase could still switch or stay
  closed during the charge. The steering cell now gates both phases with the hit latch, and the
  same run gave -0.7 and -2.3 ps.
* **Idle drift close to the limit.** The idle bench read 53 and 29 pA of leakage into sump and
  sumn at fast_hot, and 30 ps of error after 50 us of idle. The large PMOS I1 switch sits on
  sump and the large NMOS one on sumn, so their junctions do not cancel. Two off devices now
  give both nodes the same drain areas, and the error fell to 1.1 ps
  (``signoff sim signoff/interpolator.toml idle --corner fast_hot``, integrator extracted).

* **Charge window too early.** A slope window that opened 3.5 ns after the hit caught the OTA's
  first 5 ns at slow_cold and read the factor 3.3% low. The window opens 6 ns after the hit.
* **The stretch bench did not settle.** The integrator's operating point leaves cmo floating,
  so the outputs start near 1.1 V and disturb the bias lines. The bench holds reset with the
  phases running for 460 ns before the hit.
* **A short hit lost at slow_cold (DR-34).** The runt bench on the steering cell alone
  (``signoff sim signoff/steering.toml runt --corner C --schematic``, ideal unit currents,
  summing nodes held) lost pulses of 140 ps at typ and 210 ps at slow_cold. The set pulse was as
  short as the hit, and the latch took it through a NAND whose output drove ten gates, so the
  set had ended before the loop had closed. The hit now clocks an edge-triggered flop whose
  master holds enable while the hit is low, and whose slave loop drives only one gate and one
  buffer. The ten loads hang on a buffered latch_b. The hit receiver's NMOS is as wide as its
  PMOS, so a short pulse keeps its width. The same bench now converts from 80 ps at typ and
  120 ps at slow_cold, and from 200 ps up the charge starts within 0.26 ps of a 20 ns hit at typ.
  A hit that is already high when arm rises sets nothing, as before.

Bias
----

* **Core stuck at wake-up.** The first start-up device, from vbp to vcn and gated by vcp, left vcp
  high and vbn at zero. A diode from vcp to vbn only made a low-current false state at slow_cold.
  A latch that power-down sets now kicks the core and the PMOS lines, and clears once vbn and vcn
  conduct, so it draws nothing in operation.
* **Latch powered up clear.** On the slow supply ramp at slow_cold the latch's inverter beat its
  keeper, so there was no kick. The inverter's PMOS is now weak (0.15 um x 6 um).
* **Slow cascoded core.** A cascoded core with 1 pF of line load on its own diodes formed a two-pole
  positive-feedback loop (about 75 ns, wake-up near 430 ns). The heavy lines now hang on diode
  branches of their own and the core is kept small.
* **DIBL in line copies.** NMOS copies at large drain voltage carried 10 to 18% more than the
  units they stand for. The vbp line is now fed by an exact consumer copy at vbn and vcn.
* **Cascode lines overdriven by the kick.** Their triode stacks then crawled back. Weaker kicks and
  2.5 uA cascode lines fixed it, at 5 uA more than the budget.
* **380 nA of power-down leakage at fast_hot** through the follower, the K = 4 device and the vcp
  feeder into the clamps. Three series switches cut the paths (58 nA now).
* **vcm drifted with the reference current.** The narrow diode that sets vcm was chosen again from
  sweeps over the corners, and the follower density halved.

Comparator
----------

* **130 uA in power-down.** Clamping the gain-stage node to vss opened a path through the
  second-stage pair and its mirror. The node is clamped to vdd and the pair swapped.
* **Second stage could not swing low.** Its output could not fall below the tail (0.57 V),
  because the preamplifier outputs sit high, so the inverter hardly switched. A PMOS
  common-source stage was added.
* **Threshold too deep.** A 1.5 width ratio in the input pair gave -24 to -30 mV in moderate
  inversion. A ratio of 1.25 gives -13 to -21 mV over the corners.

Crossings
---------

* **Stretch factor 1% low at slow_hot** (ss, 1.08 V, 85 C, passives wcs; ``doc/crossings.rst``).
  vcm rises to 0.60 V there, against 0.54 V at slow_cold. During a charge the summing node sits
  about 60 mV above vcm (the OTA needs about 50 mV of differential input to carry I1 through
  Cf), and about 90 mV more drops across the I1p steering switch at 20 uA. The PMOS units took
  0.30 V of the rest, 0.13 V above their saturation voltage, so the I1p cascode had 52 mV from
  source to drain (0.135 V of saturation voltage) and lost output resistance. The PMOS ratio fell
  to 62.9 while the NMOS ratio stayed at 63.8 (a copy of the stretch bench with each side
  measured, integrator extracted). Three changes were tried at slow_hot with
  ``signoff sim sweeps/crossings.toml stretch --corner slow_hot --samples 0``:

  - a twice wider I1p switch pair: 63.35 to 63.56, not kept;
  - the weak bottom device of the cascode bias stack 2 um wide instead of 1 um, which lowers the
    units' VSD by 80 mV at every corner (0.22 V at slow_hot, 50 mV over saturation; 0.17 V at
    slow_cold, 42 mV over) and gives it to the cascodes: 63.71, kept (63.72 with the sinks' 32-unit
    feeder of the mirror entry on vcm at wake-up);
  - with that, a vcm with less temperature drift (0.56 V at slow_hot): 63.75, and with the wider
    switch as well 63.76. Each moves every block's operating point for 0.04 of the factor, and
    neither was kept.

  The remaining 0.15 below the other crossings is the drop that the OTA's input and the switch
  leave. The conversion bench at the same crossing met every row before the change (time errors
  4.4 and -0.1 ps, bin 97.8 ps, from a copy of ``sweeps/crossings.toml`` with the conversion
  bench added, integrator extracted, design before the mirror's gate-line filter), because
  two-point calibration takes out a gain error.

Integrator layout
-----------------

* **via_stack crashed.** The kit's via_stack PCell raises a TypeError when its via counts are
  strings. Counts are passed as integers, sizes as strings.
* **M2.d and M1.d minimum area.** via_stack leaves 0.29 um x 0.2 um landing pads on the metals
  between, and a contact under a Via1 on a gate left too little Metal1. The script adds
  0.4 um pads on the middle metals and a 0.4 um x 0.3 um Metal1 pad at gate contacts.
* **M1.b on mirrored devices.** Gate-bar extents came out reversed on mirrored PCells, so the
  bars of the right-hand reset PMOS were too close. Extents are taken from the lowest and
  highest gate positions.
* **Reset lines coupled.** reset_on and reset_off ran 0.6 um apart across the block and coupled
  14.3 fF. At 1.6 um (2 um on Metal3) it is 4.3 fF.
* **klayout -t.** In KLayout 0.30 ``-t`` takes no argument, so the technology name was read as a
  layout file. The script selects the technology itself.

Drawn mirror and steering
-------------------------

* **pSD.b in the steering cell.** The single-column PMOS PCells of a logic row left gaps in pSD
  under the minimum space, 18 errors in the kit's deck. Each PMOS row gets one pSD strip.
* **Loop states lost the hit.** The stability bench pulled the old latch node to the state's
  level. The flop's output is a driven buffer, and its state is held by the master while hit is
  high, so the bench found the flop clear. The weak pull now sits on the master, in the loop
  states and the noise decks alike.
* **Noise sources not found.** The noise estimate names the I1 and I2 devices (``xmirror.xm25``
  and the rest), and the drawn mirror came back with the extractor's device names. The joined
  netlists give each device its schematic name where exactly one schematic device has its nets.
* **Idle bench failed to start at typ.** With the steering cell drawn, the idle bench's operating
  point came from source stepping, and the transient's first step failed on the bias DAC's gate
  line, which had no capacitor. The bench's DAC now carries 100 fF of wiring on that line, and
  the three corners start without a fallback. A typical guess from the loop states converged at
  typ but failed at slow_cold, and was not kept.
* **A planted fault's build failed.** Two faults built their copies side by side, and both
  KLayout runs wrote the kit's preprocessed PCell module under one fixed name in /tmp. Each
  KLayout run now has a temporary folder of its own.

The rows below compare the CI run of 838528b (mirror and steering as schematics with estimated
wire loads, the old hit latch, the integrator extracted finger by finger) with ``.ci/run`` on a
fresh clone of ea730b6 (the three cells extracted, fingers joined, the capture flop), at typ,
slow_cold and fast_hot. Rows that moved by more than a tenth of their margin:

* **time_error_early and time_error_late at slow_cold**: from -5.64 and 2.83 ps to -1.70 and
  -2.25 ps (margin about 30 ps). The conversion bench's drift of the crossing offset over 4 us
  fell from 6.15 to 2.21 ps at the same corner, and the interior errors move with it, because
  the hits are not in the order of their intervals. The drift's cause is not known.
* **pm_common_mode_refresh**: from 79.9, 88.0 and 81.1 to 77.1, 84.9 and 78.2 degrees (worst
  margin 24.9 degrees, now 22.1). pm_common_mode fell by 2.4 to 2.7 degrees as well. The drawn
  mirror and steering add their extracted capacitance to the summing nodes and the unit outputs
  in place of the 20 fF estimated on each summing node. The two cells' parts were not run apart.
* **model_agreement**: from 1.7 to 4.5 ps at typ (margin 19.5 ps). The five hits differ from the
  transistors by -3.4, -2.4, -3.4, -4.5 and -2.1 ps, a common offset that calibration removes.
  Its cause was not analysed.

Every other row moved by less than a tenth of its margin: the bins by 0.07 ps at typ and 0.15 ps
at slow_cold, stretch_spread by 0.06 to 0.10 points (1.05, 1.14 and 0.90%), charge_current by
0.03 to 0.06 uA, the differential margins by at most 0.8 degrees, inl by 0.04 LSB at fast_hot,
idle_drift by 0.06 to 0.12 ps (-0.27, -0.05 and 1.11 ps), powerdown_current by 0.01 uA, and
bias_startup and power not at all. The codes of the conversion rose by two counts at every corner (105, 91, 134, 120 and 105), because the flop starts the charge earlier.

Schematics
----------

* **Supply symbols are global.** xschem's gnd and vdd symbols add ``.GLOBAL`` lines unless they
  carry ``global=false``, which every supply symbol now does.
* **Wires join whatever they cross.** A wire over a pin, or a wire end inside another wire,
  joins the nets silently. One such short (a1 to a2 in the comparator) was caught by the
  comparison of sorted device lines before and after the redraw.

Benches
-------

* **Hit latch found clear at typ.** After the mirror's cascode-bias change the stability bench's
  integrating state at typ converged with the hit latch clear, behind its 100 kOhm pull, with the
  old and the new operating-point guesses alike. The pull is 10 kOhm now; it still carries no
  current once the latch sits at its level, and the margins at the three corners were unchanged
  to 0.1 degree.
* **Stability bench slow at the corners.** One operating point of eight copies of the channel
  (four loop states, two injections each) fell back to true gmin stepping and source stepping at
  some corners, and the bench solved it twice (one ``op``, one inside ``ac``), up to 5.4 minutes
  at slow_cold. A single channel converges directly in a few seconds. Each loop state now runs
  in a deck of its own with its two copies (``benches/measure/stability.py``), and the operating
  point that the bench checks is read from the AC analysis itself: a probe source of zero DC and
  unit AC multiplies each DC expression, so its small-signal value is the DC value. The bench
  takes 23 to 27 s at the three corners, and the margins agree with the eight-copy deck to
  0.01 degree (``signoff sim signoff/interpolator.toml stability --corner C``, integrator
  extracted).
* **Benches converted on a channel that had not settled.** The conversion bench woke the channel
  from power-down 1 us before its first hit, and the wake bench took its settled code 4 us after
  release, both inside the tens of microseconds that the filtered lines need. The conversion
  bench now holds the channel's pd pin low, so it starts settled from its operating point, and
  the wake bench compares its hit with the same hit on the same channel held awake, in a second
  deck run beside it (``scripts/wake_bench.py``).
* **Operating points through the transient fallback.** Every controller output is low at the
  operating point, so reset and the CMFB phases are open and the integrator's outputs, summing
  nodes and CMFB node see only capacitors. ngspice fell back to its transient operating point in
  the conversion, wake, stretch and idle benches. 1 GH paths from the outputs to the summing
  nodes and from cmfb to its settled value, as in the stability bench, made the operating point
  converge, but a 1 GH inductor puts L/dt of about 2e19 into the matrix at the first time step,
  and the wake deck then stopped with "timestep too small" at its initial time point, depending
  on element order and stop time. Holding the nodes with ``.ic`` at fixed levels (0.55 V, cmfb
  0.37 V) started every deck, but at slow_cold the crossing offset then drifted by 6.4 ps from
  the first hit to its repeat 4 us later (1.8 ps with the corner's own levels). The DC paths are
  now B-source conductances of 1 mS that fade to zero over the first 10 ps of the transient
  (``benches/settled_start.inc``), so the operating point is the settled one and the transient
  has no path left. The idle bench keeps its 1 GH paths, since it reads the leakage from their
  DC current and runs without the controller. No bench now reports the fallback.
* **Crossing offset of the first hit at slow_cold.** The conversion bench's fifth hit repeats the
  first hit's interval and phase state 4 us later, and its crossing offset is 6.1 ps later at
  slow_cold (-0.8 and -0.5 ps at typ and fast_hot). The mirror's filtered lines do not move
  between the hits (7 digits, probed in a copy of the bench). It read 6.4 ps with ``.ic`` at fixed
  levels (CMFB 38 mV from settled), 1.8 ps with ``.ic`` at the corner's own levels and 6.1 ps
  from the settled operating point, so the start state moves it but does not explain it.
  The charge run of the model shows the first charge after a long reset keeping about 125 uV
  (0.06%) less than later ones. The first hit follows the 800 ns wake reset with the phases
  running, the others follow a conversion and 16 cycles of reset with the phases stopped, so the
  offset follows the channel's history rather than time. It is within the time-error limit and
  is printed as ``conversion.drift_ps``; the cause is not found yet.
* **A second co-simulated controller in one deck.** A twin channel with its own controller in
  the same deck failed its operating point and then crashed ngspice during the transient
  fallback, with either one shared or two separate co-simulation libraries. The settled run of
  the wake bench is a second deck instead.
* **Shunt current counted as leakage.** The idle bench first set ``rshunt=1e10``, as the
  stability bench does, and read 57 pA of the shunt as summing-node leakage. It keeps the
  configuration's 1e12 (0.6 pA at vcm).
* **B-source pwl.** ngspice's ``pwl(time, ...)`` in a B-source takes literal points only, so the
  drift window of the idle bench is written out in numbers.

* **Stability margins wrong with voltage injection alone.** The OTA's output impedance near
  crossover is not small against the Cf network, so a plain voltage break misread crossover by a
  third on a test loop. The bench combines a voltage and a current injection for each state
  (Middlebrook's double injection). It also needs operating-point guesses for its eight channels,
  or the edge-set hit latch comes up clear, and ``rshunt=1e10``.
* **False settle figure.** ``a > b`` inside ``.control`` is a shell redirection in ngspice, so it
  wrote a file and read as settled. Comparisons use ``gt`` and ``lt``.

* **Walk read from the channel's drift.** The first walk bench ran five hits in one deck, 20 ns
  wide first and last, and compared the short ones with the mean of the two. At slow_cold it read
  4 to 6 ps for all three widths alike, and with 20 ns hits between the short ones still 4.9,
  3.1 and 1.8 ps, falling with time: the crossing offset of one hit drifts by a few ps over
  microseconds at slow_cold. The bench now runs the same three hits twice in two decks, short and
  20 ns wide, and compares them hit by hit. At slow_cold it reads 3.6, -0.2 and 5.3 ps, which is
  within the simulation's resolution there: the 20 ns deck alone moved its crossings by 4.3, 0.6
  and 5.1 ps of hit time when only the transient's step changed from 0.5 to 0.4 ns
  (``signoff sim signoff/interpolator.toml walk --corner slow_cold``, then the same deck rerun).

Model and its benches
---------------------

* **Model 60 ps late against the transistors.** The first charge block run started from its
  operating point with pd low, while the conversion bench woke the channel from power-down. The
  mirror's filtered gate lines settle for tens of microseconds once the wake bypass opens, so in
  the conversion bench's first microseconds both currents sat about 5% above those of the block
  run, and the model crossed 55 to 67 ps of hit time later. The block run was first made to wake
  the channel as the controller does, with each kept level scaled by its own rundown's fall. Now
  both the conversion bench and the charge run convert on the settled channel of their operating
  point, the scaling is gone, and the rundowns of one charge run agree within 270 ppm at typ and
  80 ppm at slow_cold (``charge.rundown_spread_ppm``).
* **Levels read on a phase edge.** Two "before the hit" readings of the charge run fell 0.5 to
  1.7 ns after a CMFB phase edge, which upset the reset fit (-0.24 mV of offset) and two kept
  levels and put the model 7 to 12 ps early at typ. Every hit of the charge run now comes at a
  quiet point of the phase pattern.
* **Threshold away from the channel's common mode.** The comparator block run drove its inputs
  about 0.55 V while vcm is 0.54 to 0.60 V across the corners. The model takes its threshold from
  the charge run's own first crossing now.
* **Rundown slope that follows the output level at fast_hot.** The charge run's rundowns differ by
  3870 ppm at fast_hot, with the level they start from rather than with time, so the model is
  9 ps late at 7.27 ns and 3 ps at 11.49 ns. It is left, since the agreement holds within 24 ps.
* **Rundown not straight enough for one slope.** A slope taken over 250 ns after the first charge
  set the model's stretch factor 0.7% off the conversion bench's bin. The model now takes the
  drop of the first rundown every 100 ns over 900 ns, and interpolates it.
* **Leakage read with the latch set.** The leakage deck first held arm high at its operating
  point, where the edge-set hit latch can come up set, and read I1 (19.6 uA) as leakage. arm is
  low there now, which clears the latch and changes nothing at the summing nodes.
* **A negative clock delay.** The hits bench started its clock with a delay of -1.125 ns, which
  Icarus takes as a very large one, so the clock never ran. The logic bench showed it.
* **Reset settled past the fit's resolution.** At some corners the reset leaves less than 1e-4
  of the output, and the least-squares gain came out slightly negative. Any gain below 1e-4 is
  now taken as 1e-4, an upper bound on the residual, and a clearly negative one still fails.
