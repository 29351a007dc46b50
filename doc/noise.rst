Noise of a single conversion
============================

The transient benches of the channel are silent, because ngspice's devices make no noise in a
transient. The noise that a real single conversion sees is therefore an estimate from ``.noise``,
taken block by block with the whole channel at the operating point of each phase, and every figure
in this note is such an estimate. Each source is referred to hit time at the longest charge,
t_int = 12.5 ns, and the sources are summed in quadrature.

How the estimate is made
------------------------

Three decks in ``benches/noise/`` hold the whole channel (bias, mirror, steering, integrator,
comparator, the bench's bias DAC and the wire loads) in one state each, through
``benches/noise/channel.inc``:

* ``decision.sp`` is the rundown just before the comparator fires. Run is high, I2 flows into the
  summing nodes, and the outputs sit 10 mV apart, a few millivolts short of the threshold, so the
  comparator output is still high. The output of ``.noise`` is the preamplifier output (a1, a2),
  so the preamplifier band-limits the OTA noise as it does in a conversion.
* ``charge.sp`` is the charge, with I1 flowing into the summing nodes. Noiseless current-controlled
  sources give the sums I1p + I1n and I2p + I2n as outputs of ``.noise``, and further runs give the
  voltage noise of each mirror gate line.
* ``reset.sp`` is the reset state at the end of a conversion. The output is the differential
  voltage across both Cf, which the release of reset freezes.

As in the stability bench, the summing nodes and the CMFB node get DC paths through 1 GH
inductors, which make no noise and are open at the frequencies of interest.

``scripts/noise_split.py`` runs after each deck (the ``post`` of each bench in
``sweeps/noise.toml``). It reads the spectra that the deck wrote, sums the devices of each block,
and weights them by the time window that matters:

* A voltage at the comparator input moves the crossing by V Cf / (I1p + I1n) of hit time, about
  0.05 ps per uV. The comparator, OTA and bias figures are the preamplifier output noise of each
  block divided by the preamplifier gain at 10 kHz.
* A fractional error e of I1, averaged over the charge, moves the hit time by t_int e. The units'
  own noise (units, cascodes and their steering switches) is averaged over the charge for I1 and
  over the 800 ns rundown for I2.
* Every other device moves I1 and I2 together: the mirror's gate lines and their bias, the bias
  DAC through iref, and through the drain voltages the rest of the channel. Only the difference
  between its mean over the charge and its mean over the rundown that follows counts, so a noise
  much slower than the rundown cancels. The row keeps the name mirror gate lines, which made
  most of it in the first cut.

The current figures are integrated from 1 Hz. The voltage figures are integrated from 1 kHz,
because below a few hundred hertz the DC paths resonate with Cf and the spectra are the bench's own.
The comparator's figure grows by 5% from 100 kHz down to 1 kHz (208.2 against 218.4 uV at the
preamplifier output at typ, ``python3 scripts/noise_split.py --dir RUN --low 1e5 voltage
decision.raw comparator=xcmp`` on the comparator bench's run folder), so the flicker noise left
out below 1 kHz is small. The comparator figure covers the preamplifier only. The gain stages
after it are saturated at this operating point, and their noise, referred to the input, is divided
by the preamplifier gain of about 4.5.

``scripts/noise_budget.py`` reads the figures from the run logs, refers them to hit time and prints
the table. Both scripts have tests in ``tests/`` with known answers.

Results
-------

The present design has the steering cell's phase hold and leakage twins, the gate-line filter
described below, and the mirror's 32-unit sink feeder, which takes its gate from pgate ahead of
the filter, with long-channel bypass inverters. Its estimate comes from the model bench, which
runs the decks of ``benches/noise/`` with their post scripts at each corner and prints the total
and its three parts (``noise_ps``, ``noise_fixed_ps``, ``noise_white_ps`` and
``noise_frozen_ps``)::

    signoff sim signoff/interpolator.toml model --corner CORNER

This run takes the netlist of ``signoff/interpolator.toml``, so the integrator is its extracted
layout (capacitance only) and the other cells are schematics with estimated wire loads. The
figures are at commit 6ee8cff, in ps rms of hit time at t_int = 12.5 ns:

.. list-table::
   :header-rows: 1

   * - Part
     - Sources
     - typ
     - slow_cold
     - fast_hot
   * - Fixed
     - comparator preamplifier, OTA, bias cell lines, reset kT/C
     - 5.32
     - 5.09
     - 6.65
   * - White
     - I1 and I2 units
     - 9.44
     - 9.36
     - 9.56
   * - Frozen
     - mirror gate lines
     - 2.37
     - 2.30
     - 2.65
   * - Total
     -
     - 11.09
     - 10.90
     - 11.94

The per-source rows below were not rerun for the present design. They are from the earlier
design, before the sinks' feeder moved ahead of the filter and the bypass inverters became long,
on the schematic of every cell. Since the white and the frozen part each hold one source, those
two rows compare directly with the parts above. The last row is the first cut, before the filter.

.. list-table::
   :header-rows: 1

   * - Source, earlier design
     - Budget
     - typ
     - slow_cold
     - fast_hot
   * - Comparator preamplifier
     - 4
     - 2.50
     - 2.44
     - 2.62
   * - OTA (integrator cell)
     - 4
     - 2.22
     - 2.05
     - 4.21
   * - Bias cell lines
     - none
     - 1.43
     - 1.11
     - 1.88
   * - I1 and I2 units
     - 5
     - 9.57
     - 9.46
     - 9.73
   * - Mirror gate lines
     - 4
     - 2.26
     - 2.28
     - 2.44
   * - Reset kT/C
     - 3
     - 3.91
     - 3.80
     - 4.23
   * - Total
     - 9
     - 11.19
     - 10.98
     - 12.11
   * - Total of the first cut
     - 9
     - 17.48
     - 17.72
     - 17.54

Each column of this table comes from one command, which runs the five benches of
``sweeps/noise.toml`` at that corner into ``build/noise/CORNER`` and prints the column::

    python3 scripts/noise_budget.py --corner CORNER --run

Each bench can also be run alone, and then ``python3 scripts/noise_budget.py --corner CORNER``
reads the logs that ``signoff sim`` left:

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - comparator_uv, preamp_gain
     - ``signoff sim sweeps/noise.toml comparator --corner CORNER``
   * - ota_uv, bias_uv
     - ``signoff sim sweeps/noise.toml ota --corner CORNER``
   * - i1_own_ppm, i2_own_ppm, i1_sum_ua
     - ``signoff sim sweeps/noise.toml sources --corner CORNER``
   * - lines_ppm and the gate-line voltages
     - ``signoff sim sweeps/noise.toml lines --corner CORNER``
   * - ktc_uv, cf_pf
     - ``signoff sim sweeps/noise.toml reset --corner CORNER``

The first-cut totals were made by the same command at the commit that added the benches, before
the mirror changed.

Noise in the model
------------------

The model draws one seeded Gaussian error of hit time per conversion. Its sigma comes from the
three parts at 12.5 ns, each scaled to the hit's own charge interval t_int as the source behaves:

* The fixed part is taken once, at the decision and at reset, and does not depend on t_int.
* The white part is the units' own noise averaged over the charge and the rundown. Both windows
  scale with t_int, so this part grows as the square root of t_int / 12.5 ns.
* The frozen part is the gate lines' error, constant over one charge, and moves the hit time by
  t_int times that error. It grows as t_int / 12.5 ns.

The three are summed in quadrature. At t_int = 6.25 ns the parts above give 8.6, 8.4 and 9.6 ps
at typ, slow_cold and fast_hot. The model bench's rms over 16 phases (``rms_16_phases``) and its
INL and DNL include this noise, and the agreement bench runs the model with it off.

Gate-line filter
----------------

In the first cut the unit gates sat directly on the diode lines. Their noise has a bandwidth of
0.7 to 1.7 MHz (noise bandwidth above 10 kHz), far above 1/(800 ns), so the error that it leaves
in I1 over a charge is frozen and the rundown does not average it. The lines came to 13.0 to
14.1 ps, more than any other source. The bias DAC's own current noise is part of it, since it
reaches every line through iref.

The unit gates now sit behind filters. The PMOS units take their gate from pgate_filtered,
behind 3 MOhm of rhigh, and the sinks take theirs from ngate_filtered, behind 1 MOhm. The PMOS
copy that feeds the sinks' line (M18) sat behind the PMOS filter at first and now takes its gate
from pgate, ahead of it. With the units' own gate capacitance the time constants were about 9 us
and 5 us, and the feeder's 144 um2 of gate that left the PMOS line shorten its own by about a
third. The line noise stays slow enough to be common to the charge and the rundown. It contributes
2.30 to 2.65 ps in the present design (the frozen part) and contributed 2.26 to 2.44 ps in the
earlier one, which the resistors' own noise and what the filters leave of the diode lines and the
bias DAC share.

.. list-table::
   :header-rows: 1

   * - Figure (lines bench, earlier design)
     - typ
     - slow_cold
     - fast_hot
   * - lines_charge_ppm, first cut
     - 1182
     - 1207
     - 1132
   * - lines_ppm, first cut
     - 1094
     - 1128
     - 1041
   * - lines_charge_ppm, filtered
     - 658
     - 659
     - 645
   * - lines_ppm, filtered
     - 181
     - 182
     - 195
   * - pgate_filtered_uv
     - 78.1
     - 71.0
     - 87.5
   * - ngate_filtered_uv
     - 69.4
     - 63.3
     - 76.8

The filtered lines would take tens of microseconds to wake, so each filter has a bypass (on the
PMOS line transistors of 1 um length, whose VT is lower than at minimum length) that is closed in
power-down and for 0.63 to 0.68 us after pd falls. The bypass is controlled inside the mirror, so the
ports are unchanged. Its two inverters are long-channel (0.5 um x 8 um), so the switches open over
tens of nanoseconds and their charge flows back to the diodes rather than onto the lines. A wake timer copies one ngate unit (0.31 uA, alive through power-down) into a
PMOS unit that charges 0.41 pF from pd release. When the timer crosses the threshold of an
inverter the bypass opens, and the copy then takes the timer to vdd, where its current stops. The
timer's reference branch keeps its 0.31 uA while the channel is awake. A cold start with pd low
also begins with the timer low, so the bypass is closed until the lines have settled. The error
that a line has when the bypass opens is common to I1 and I2, and it then relaxes with the filter
time constant, which is slow against a conversion.

The timer needed care with the operating point. A latch that pulled it to vdd made the wake
bench's operating point fail at slow_cold, so the timer has none. A long-channel first inverter
made the stability bench's fail there while that bench solved eight copies of the channel in one
deck. The stability bench now runs each loop state in a deck of its own and holds the hit latch at
its level, so its operating points converge without a guess for the timer, and the long bypass
inverters above are in place.

The filter resistors carry the gate leakage of the units, which offsets the filtered lines. The
charge bench prints the offsets and the resulting mismatch between I1p and I1n. The table is from
the earlier design, with the sinks' feeder still on the PMOS filter:

.. list-table::
   :header-rows: 1

   * - Figure (sources or lines bench)
     - typ
     - slow_cold
     - fast_hot
   * - pgate_offset_uv
     - 811
     - 497
     - 1346
   * - ngate_offset_uv
     - -138
     - -64
     - -330
   * - source_sink_pct
     - 1.70
     - 1.71
     - 1.93

The offset lowers I1p by about 1% at typ and 1.5% at fast_hot. It shifts I2p by the same fraction,
so the ratio is unaffected, and the mismatch between sources and sinks stays under 2%. With the
feeder's gate off the PMOS filter, the settled PMOS line sits 0.54, 0.33 and 0.90 mV above pgate
at typ, slow_cold and fast_hot (the twin of the wake_settle bench, bias and mirror schematics,
``doc/design_notes.rst``, Mirror).

The offset matters most after a wake-up. The bypass shorts the resistors, so a woken line starts
from its diode and takes the offset on only with the filter's time constant. 1 us after release
the mirror currents are still 0.29, 1.09 and 0.59% off those of a channel that never powered down
(``signoff sim signoff/interpolator.toml wake_settle --corner CORNER`` at commit 6ee8cff, bias and
mirror schematics), against the 0.1% of that row. The row is not met and is open in
``signoff/pending``. I1 and I2 move together, so the wake hit's code still matches the settled
channel's. A smaller resistor would cut the offset but let the line noise back in, unless each line
gets tens of picofarads of capacitor (``doc/design_notes.rst``, Mirror).

What remains over budget
------------------------

* The I1 and I2 units, the white part (9.36 to 9.56 ps against 5 ps), are the largest source.
  Integrated from 1 kHz instead of 1 Hz the row read 9.02 ps at typ (``python3
  scripts/noise_split.py --dir build/noise/typ/sources/spec/sources/typ --low 1e3 sources`` with
  the arguments of the sources bench, on a mirror older than either table of Results), so it is
  channel noise and not the flicker noise that calibration would follow.
* Reset kT/C was 3.8 to 4.2 ps against 3 ps in the earlier design's rows. kT/C alone on 2 pF each
  side is 64 uV differential, 3.3 ps at typ, and the OTA's output noise through the closed reset
  switch adds to it.
* The OTA was 4.21 ps at fast_hot against 4 ps in the same rows.

The present total is 10.90 to 11.94 ps against the 9 ps budget at every corner. With the 12 ps
of deterministic error that the plan allows, a single conversion leaves the 35 ps limit about once
in 37 at fast_hot and once in 53 at typ, against once in 190 at 9 ps. The model carries these
figures (Noise in the model), so the rms stretch row includes them.

Why the units cannot reach their share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel noise of the units on one side is a current noise of 4 kT gamma (gm/Id) I. Averaged
over a window T and taken on both sides of the differential integrator, it moves the hit time by

    sigma_t = t_int sqrt(kT gamma (gm/Id) / Q),   Q = I T,

and Q is the same for both slopes, since I1 t_int = I2 t_rundown. With the plan's own figures
(I1 = 20 uA, so Q = 250 fC at t_int = 12.5 ns, and gm/Id near 13 to 15) this is 4.7 to 6.3 ps for
each slope (gamma from 0.65 in weak inversion to 1), 6.7 to 8.9 ps for both, against the 5 ps share.
Meeting the share needs gamma (gm/Id) near 5, which is an overdrive of about 0.3 V in the units
and the cascodes. The stacks have no such headroom at 1.08 V: at slow_hot the PMOS stack has
0.41 V from vdd to the summing node for the unit, its cascode and the switch, and the NMOS stack
loses its cascode's saturation at the same corners (trial 3 below).

Three attempts are recorded:

1. The gate-line filter with its bypass, kept: the total fell from 17.5 to 11.2 ps at typ. It
   leaves the units' own noise unchanged.
2. The PMOS units at a quarter of their W/L at the same area, a trial not kept: it helped at typ,
   but at slow_cold it left the units too close to triode.
3. Every device on the NMOS unit lines (units, diodes, feeders, timer copy) at a quarter of its W/L
   at the same area (0.625 um x 14 um per unit), a trial not kept: the units' row fell from 9.52
   to 8.90 ps at typ (``signoff sim sweeps/noise.toml sources --corner typ`` on a copy of the
   netlists; the total would be about 10.6 ps), and the NMOS units' VDS rose by 0.1 V, which left
   the sink cascodes 11 mV over saturation at fs_cold and 28 mV into triode at slow_hot (operating
   point of the charge deck at those crossings).

The plan's budget is reachable only with a larger charge: twice I1 and twice Cf lower the units'
row and reset kT/C by the square root of 2 (about 8.4 ps in total at typ, at about 0.15 mW more),
which changes the plan's I1 and Cf and is not made here.

Rows after the change
---------------------

The rows of the present design, with the integrator extracted, are in the datasheet
(``doc/datasheet.rst``), from the runs named there. Two observations from the runs made while the
filter was chosen:

* vcm at 700 ns after release first read 1.22 and 1.23 mV from its settled value at slow_cold and
  fast_hot with the integrator extracted, against the plan's 1 mV. The sinks' feeder and the
  timer capacitor were changed for it (``doc/design_notes.rst``, Mirror). The wake bench now
  compares vcm with the same channel held awake and reads -0.03, 1.65 and -0.70 mV at typ,
  slow_cold and fast_hot (``wake.vcm_error_mv`` of ``signoff sim signoff/interpolator.toml wake
  --corner CORNER`` at commit 6ee8cff, integrator extracted). slow_cold misses the plan's 1 mV,
  and the figure is open in ``signoff/pending``.
* In 9 of the 12 stretch samples at typ the operating point failed in gmin and source stepping (the
  first cut failed the same way in the one sample that was tried), and ngspice fell back to its
  transient operating point, which runs for 10 us. That is short against the 9 us filter, so those
  samples ran with I1 3 to 8% low (35.6 to 37.5 uA against 38.5 to 38.9 uA in the others). I1 and
  I2 share the filtered lines, so the ratio and the spread stood. The stretch bench now starts
  from the settled operating point through DC paths that fade over the first 10 ps of the
  transient (``benches/settled_start.inc``) and needs no fallback. Its spread is 1.11, 1.24 and
  0.97% at typ, slow_cold and fast_hot (``signoff sim signoff/interpolator.toml stretch --corner
  CORNER`` at commit 6ee8cff, integrator extracted).
