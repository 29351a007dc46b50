Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. A second review of the plan added two cases of the controller
(DR-11, DR-12). The table keeps each fault with its failing case, the fix taken and the row,
figure or test that covers it. Row figures are in the README's table of results with the run
that made them. Block-bench figures come from ``signoff sim sweeps/blocks.toml BENCH --corner C``
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - fast_hot in power-down: 5 uA of iref counted as channel current, plus leakage, exceeds the 5 uA limit.
     - serious
     - iref is 1.25 uA (4 units) and stays on, so the NMOS diode stays biased. Every other mirror
       branch is opened in power-down.
     - ``powerdown_current`` at every corner, with iref from a PMOS source of real compliance.
   * - DR-2
     - slow_cold wake-up: the sinks conduct at once and pull 20 uA out of the dump node while the
       PMOS line still charges, so vcm sags.
     - serious
     - The sinks take their gate line and cascode bias from a 16-unit PMOS copy, so they cannot
       conduct before the sources do. This goes beyond the plan, which kept the sinks on the iref
       line (see DR-13).
     - ``wake_code``, with vcm printed at 700 ns (``wake.vcm_error_mv``).
   * - DR-3
     - slow_cold: an end phase 0.2 ns before E1 is caught at E2, so its code lands beside the late phase.
     - serious
     - End phases 1 ns inside the range. The conversion bench fails unless run rises within half
       a period after the intended E2, for every hit.
     - ``conversion`` measures ``run_1`` to ``run_4``, which every error and bin figure uses.
   * - DR-4
     - Every corner: in the integrating state the summing nodes and cmo have no DC path, so the AC
       operating point is set by gmin.
     - serious
     - 1 GH from each output to its summing node and from cmo to its settled value; the bench
       fails when the output common mode is more than 10 mV from vcm.
     - The four phase-margin rows and ``stability.cm_error_mv``.
   * - DR-5
     - slow_cold: a minimum-length reset gate leaves 15 mV after 16 cycles, about 8 LSB.
     - serious
     - Reset transmission gates of 0.5 um length and 4 um (NMOS) and 8 um (PMOS) width.
     - ``conversion.residual_1_mv``, ``conversion.residual_4_mv``, ``wake.residual_wake_mv``, ``wake_code``,
       and the block bench ``integrator_reset`` (tau 5.4 ns at slow_cold).
   * - DR-6
     - typical: quantisation of the end-phase codes plus a ratio error of a wide I1 finger leaves the bin band.
     - serious
     - I1 is drawn as 64 unit fingers (ng = 64) in both the source and the sink. The interior and
       end phases are placed so that each typical crossing falls near mid-period.
     - ``bin_typ``, ``bin`` and the nominal ``stretch.factor``.
   * - DR-7
     - A real single conversion carries about 10 ps rms of noise that the transient never shows.
     - serious
     - Preamplifier band-limited by 0.45 pF across its loads (5.5 to 8.5 MHz). Its input noise is
       estimated from ``.noise`` at 50 to 69 uV rms (block bench ``comparator_noise``), about 3 ps.
       The model bench runs the channel's ``.noise`` decks at each corner and carries the estimate
       into the model as a seeded Gaussian jitter.
     - ``rms_16_phases`` (stretch row), and ``noise_budget`` in ``signoff/pending``
       (``doc/noise.rst``).
   * - DR-8
     - The reset state has feedback factor 1, so its margin is lower than the integrating one.
     - minor
     - Four margin rows, one for each loop state.
     - ``pm_differential``, ``pm_differential_reset``, ``pm_common_mode``, ``pm_common_mode_refresh``.
   * - DR-9
     - A 4 um2 NMOS unit spreads 2.9%, and the stretch factor about 1.8%.
     - minor
     - NMOS unit 1.25 um x 7 um (8.75 um2), PMOS unit 1.5 um x 3 um (4.5 um2).
     - ``stretch_spread``, 12 samples at each corner.
   * - DR-10
     - A clock buffer on vddd adds about 2 uA to the power-down figure.
     - minor
     - The controller's clock buffer and input stages run from a supply of their own in every bench.
     - ``powerdown_current``.
   * - DR-11
     - An armed channel waits with reset open, and junction leakage of about 1 pA per side drifts
       the outputs by 1 mV per ms. A 100 Hz channel would be 5 LSB off after 10 ms.
     - serious
     - The controller drops arm, resets the integrator for 16 cycles and re-arms after 8000 idle
       cycles (50 us). A hit latched as arm falls is lost with the reset.
     - The logic bench checks the refresh period, and a planted fault
       (``tests/faults/no_refresh.patch``) must make it fail. The project row ``idle_drift``
       converts after the drift of one refresh period, preset from simulated leakage.
   * - DR-12
     - A hit near the setup window may be caught at either of two edges. The chip cannot tell
       which edge the code refers to, so its time stamp can be off by 64 LSB.
     - serious
     - The controller asserts ``mark`` for exactly the cycle that starts at E2. The chip latches its
       coarse time with ``mark``, and the hit time is that edge less code x 97.7 ps plus a constant.
     - The logic bench (row ``logic_bench``) converts hits across a clock period and next to each
       edge around the model and checks each reconstructed time stamp within 1 LSB; the planted
       fault ``late_run`` must make it fail.
   * - DR-13
     - Found while building the mirror: with the sinks on the iref line, 85 units leaving triode at
       wake-up kick the line by 40 mV, and at 1.25 uA it is still 2.7% off 600 ns later.
     - serious
     - The sinks moved to a line of their own fed from the PMOS line (5 uA more from vdd).
     - ``wake_code`` and ``wake.vcm_error_mv``.

Review of the first cut
-----------------------

The landed first cut was read against the specification and the plan, with its netlists,
benches, logged runs and the waveforms of a typical conversion. Numbering continues after
DR-13. DR-24 and DR-25 are changes of our own that came out of DR-19 and the idle-drift case,
and they change the steering cell's ports, so they are listed here for the same review. DR-26 is
a change of the controller of our own, made with the logic bench and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - The end phases are 4215 ps apart, so a bin read from two codes can only take a few
       values. A true bin of 101.5 ps read 100.36 ps and passed, and swapping code bits 0 and 1
       left every row met.
     - serious
     - ``bin_ps`` is the end phases' span over the span of their comparator crossings, before
       quantization. The bench prints ``code_spread``, the spread of code less crossing over the
       four hits, which stays below one count for a correct channel.
     - ``bin_typ``, ``bin``, the project row ``code_spread`` (at most 0.99 count) and
       ``tests/test_measures.py`` (bits 0 and 1 swapped, bit 2 stuck, a late run edge, a missing
       crossing). A count error on the hit with the lowest latency moves the spread by one count
       less the spread that the fractions already have, so the row is tight only while the
       crossings share their fraction of a period, as the bench places them at typ.
   * - DR-15
     - The start-up row took the last 1% excursion of a 25 us ramp less 25 us, floored at zero,
       and the bias came alive 8 to 15 us into the ramp, so the row could not fail.
     - serious
     - Three bias cells start in one run: a power-down release with the supply up, a 100 ns
       supply step and the 25 us ramp. Each is timed from its own event (pd falling, or the
       supply reaching its final value) by ``benches/measure/settle.py``, and the row is the latest.
     - ``bias_startup`` and the known-answer tests of ``settle.py`` (a late start reads late, the
       latest start in both orders, a reference that never starts, a missing column or file).
   * - DR-16
     - The mirror gate lines settle in 60 to 80 ns, so their noise is a frozen error of I1 over
       the charge that calibration cannot remove. It was missing from the noise budget.
     - serious
     - The single-conversion noise is estimated block by block from ``.noise`` (``doc/noise.rst``).
       The first cut came to 17.5 ps rms, the gate lines alone 13 to 14 ps. The unit gates now sit
       behind rhigh filters (3 MOhm on the PMOS line, 1 MOhm on the sinks' line, 5 to 9 us), so line
       noise is common to the charge and the rundown, and a transmission gate bypasses each filter
       in power-down and for 0.63 to 0.68 us after pd falls, timed inside the mirror. The estimate is
       now 11.2, 11.0 and 12.1 ps at typ, slow_cold and fast_hot, still over the 9 ps budget: the
       units' own noise (9.5 ps) is the largest part.
     - ``doc/noise.rst``; ``wake_code`` for the bypass; the model's ``rms_16_phases`` later. The
       estimate over budget stands in ``signoff/pending`` (``noise_budget``).
   * - DR-17
     - The measures that the project wrote (double-injection margins, worst-of selections, the
       settle time, the code check) had no test with a known answer.
     - serious
     - The margins, the common-mode worst-of and the settle time moved to
       ``benches/measure/margin.py`` and ``settle.py``. The conversion measures are in
       ``benches/conversion_codes.inc``, which tests drive with synthetic lines.
     - ``tests/test_measures.py``: four two-pole loops of known margin, with finite impedance on
       both sides of the break, opened in ngspice by the AC files that the stability and loop
       benches share (``benches/loop/``), both in one deck and through the stability bench's own
       script, worst-of in both orders, positive feedback refused, and missing or garbled inputs
       or a failed simulation, which fail.
   * - DR-18
     - Every cell was a grid of devices joined by labels, with no wires.
     - minor
     - Each cell is drawn with signal flow from left to right, supplies at top and bottom,
       wires for local nets and labels for bias lines, control lines and ports. The netlists
       before and after were compared as sorted device lines without instance names, and were
       equal for every cell. The steering cell's phase hold and leakage twins (DR-24, DR-25) were
       drawn into it after the redraw.
     - The comparison (``awk '/^[Xx]/{ $1=""; print }' build/netlist/CELL.spice | sort``, then
       ``diff``), and every bench, which runs on the same netlists.
   * - DR-19
     - Every bench hit lay a multiple of the 8-cycle phase pattern after the last, so every
       charge ran with phi2 closed and no phase edge during a charge was ever simulated.
     - minor
     - The four conversion hits sit at different phase states (phi2 closed, phi1 rising at E1,
       phi1 closed, phi1 opening at E1). That moved the time errors by 4 to 7 ps at typ, so the
       phases are now frozen from the hit latch (DR-24).
     - ``time_error_early``, ``time_error_late``.
   * - DR-20
     - The stretch bench's current ratio (63.88 at typ) is not the channel's stretch factor
       (63.77 from the crossings), because the OTA does not settle within the charge.
     - minor
     - The model takes the charge that the integrator keeps, and the rundown, from a block run of
       mirror, steering, integrator and comparator, woken from power-down as the controller wakes
       it.
     - ``model_agreement``.
   * - DR-21
     - With vddd at 1.08 V and vdd at 1.32 V, pd and reset reach PMOS gates on vdd with a weak
       high, which may leak into the power-down figure.
     - minor
     - None in the design. The powerdown bench runs at both vddd crossings.
     - ``doc/crossings.rst``.
   * - DR-22
     - The static power window held the arm and reset edges.
     - minor
     - The window is two whole CMFB phase periods, from 30 ns after arm rises to 40 ns before
       the first hit. The phase edges inside it belong to the armed channel's static power.
     - ``power``, with ``conversion.window_after_arm_ns`` printed.
   * - DR-23
     - pd_req fell on a clock edge, so the wake-up started on one edge or the next depending on
       the clock buffer's delay.
     - minor
     - pd_req falls at 305.1 ns, mid-way between two clock edges.
     - ``wake_code``.
   * - DR-24
     - A CMFB phase edge between the hit and E2 (the controller stops the phases one cycle
       after the hit) moves the charge that the integrator keeps.
     - minor
     - The steering cell gates phi1 and phi2 with the hit latch, so both phases open at the
       hit and stay open until arm clears the latch after reset. The steering cell gains the
       ports phi1, phi2, phi1_gated and phi2_gated, and the top cell routes the controller's
       phases through it to the integrator.
     - ``time_error_early``, ``time_error_late``, and the stability bench, whose refresh state
       passes phi2 through the hold.
   * - DR-25
     - After 50 us of armed idle at fast_hot the summing nodes leak 53 and 29 pA, because
       sump carries the large PMOS I1 switch and sumn the large NMOS one. The differential drift
       of 0.58 mV moved the next conversion by 30 ps, close to the 35 ps limit.
     - serious
     - Two off devices in the steering cell give each summing node the same PMOS and NMOS
       drain area (3.5 um PMOS on sumn, 1.5 um NMOS on sump, sources on vcm).
     - The project row ``idle_drift``: a conversion after the drift of one refresh period, preset
       from the simulated leakage of each summing node, against the same conversion without it.
   * - DR-26
     - rst_n comes from the chip and is released asynchronously, so a release close to a clock
       edge could leave some of the controller's flops in reset for one more cycle than others.
     - minor
     - A two-flop reset synchroniser: the logic leaves reset two edges after rst_n rises, and
       pd still follows rst_n at once. The benches release rst_n so that the logic acts from the
       same edge as before.
     - ``logic_reset``: the logic bench releases rst_n at seven phases against the clock and
       counts unknown outputs; the flow bounds the path from rst_n.

Review of the drawn integrator, the model and the logic
-------------------------------------------------------

A third review read the drawn integrator, the model, its benches and the logic, and backed its
findings with three runs of its own: bias and mirror woken beside a twin that never powered down,
a code-density run of the model with another seed and hit count, and a transistor conversion at
four hit intervals that no bench uses. Row and bench figures below come from
``signoff sim signoff/interpolator.toml BENCH --corner C`` on the design of this section, with the
integrator extracted and the other cells as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - The wake row's settled hit came 4 us after release, while the filtered gate lines settle
       for tens of microseconds. Bias and mirror woken beside a twin had both currents 1.18% high
       at 1 us at typ (0.92% at 4 us), so the row compared two unsettled hits.
     - serious
     - The wake bench converts its hit twice, on the woken channel and on the same channel with
       its pd pin held low from a converged operating point (``scripts/wake_bench.py``), and
       prints the difference before quantization too. The sinks' feeder takes its gate ahead of
       the filter and the bypass opens with slow edges (doc/design_notes.rst, Mirror). The
       currents stay 0.29, 1.09 and 0.59% off the twin's at 1 us, because the filter resistors
       carry the units' gate leakage and the bypass cannot keep that offset through a
       power-down.
     - ``wake_code``, and the project row ``wake_settle`` (at most 0.1% from 1 us on), which is
       open in ``signoff/pending``.
   * - DR-28
     - The conversion bench's hits came 1 to 4 us after a wake in the order of their intervals,
       so a drift after the wake read as a gain that the calibration removed.
     - serious
     - The conversion bench holds the channel's pd pin low, so it converts on the settled channel
       of its operating point (``benches/settled_start.inc`` closes DC paths around the
       integrator's floating nodes there). The hits come in the order lower, early, late, upper,
       still at four phase states with a phase edge in one charge, and a fifth repeats the first
       4 us later. ``conversion.drift_ps`` is the repeat's crossing offset less the first's.
     - ``time_error_early``, ``time_error_late``, ``conversion.drift_ps``.
   * - DR-29
     - The spread of code less crossing passed a one-count error on an extreme hit (0.956 and
       0.916 count against a bound of 0.99).
     - serious
     - Each hit is checked against its own crossing: code less crossing, less the comparator
       path's delay against the clock path's (both measured in the deck) and the controller's
       latency of one count, lies in [0, 1) with 0.01 count of margin. The figure is the largest
       distance outside that window.
     - The project row ``code_spread`` (``conversion.code_outside``, at most 0), and
       ``tests/test_measures.py``: one count up and down on each of the five hits, bits stuck high
       and low, two bits swapped, missing inputs.
   * - DR-30
     - The model scaled all of its charge noise with t_int, while the units' white noise grows
       with its square root.
     - minor
     - The noise estimate is split into a fixed part (comparator, OTA, bias, reset kT/C), the
       units' white part and the gate lines' frozen part, and the model scales them as 1, as the
       square root of t_int / 12.5 ns and as t_int / 12.5 ns. At typ they are 5.32, 9.44 and
       2.37 ps (estimate from ``.noise``).
     - ``rms_16_phases`` (29.6 ps at typ, model), ``tests/test_model_bench.py`` and
       ``tests/test_noise_budget.py`` (the scalings against known answers).
   * - DR-31
     - The comparator block run centred its ramps on a fixed 0.55 V, away from the channel's vcm.
     - minor
     - The model takes its threshold from the first rundown's own crossing in the charge run,
       at the channel's common mode and slope. The comparator block run, its ramps now centred on
       the bias cell's vcm through 1 kOhm, only splits that crossing into threshold and delay. The
       two thresholds agree within 0.04 mV at every corner.
     - ``model_agreement``, ``inl``.
   * - DR-32
     - One jittered hit beyond the hit window made a cut end code count as inner, and the DNL
       read 0.278 against 0.041 LSB.
     - minor
     - The inner codes are those whose calibrated span lies wholly inside the window of hit
       intervals of the density set.
     - ``dnl``, ``inl``, and ``tests/test_density.py`` (one noisy hit beyond each end leaves DNL
       and INL unchanged; a cut end code stays out).
   * - DR-33
     - The model's window of accepted hits started at about 6.89 ns at slow_cold, the transistors'
       below 6.85 ns, so a hit in between got a code and a mark one period apart in the two views.
     - serious
     - The model's window offset is the hit pin's delay to the crossing that the controller's
       input bridge sees (0.55 vddd at the buffer output) less the clock's, with the channel's
       loads. The agreement bench adds a short transistor deck with a hit 30 ps inside each end of
       the model's window, and fails when the two views end a charge at different edges. All six
       edge hits end at E2 in both views at the three corners.
     - ``model_agreement`` (``agreement.edge_mismatches``), ``doc/agreement.rst``.
   * - DR-34
     - A 150 ps hit was lost at slow_cold, and a 220 ps one started the charge 53 ps late in the
       steering cell alone.
     - serious
     - The hit clocks an edge-triggered flop with a light slave loop, so the set no longer ends
       with the hit. The stated minimum hit width is 200 ps at every corner. The drawn steering cell
       alone converts from 110, 150 and 70 ps at typ, slow_cold and fast_hot, and
       the channel prints the crossing's walk with hit widths of 0.3, 1 and 3 ns against 20 ns.
     - ``runt_delay`` and ``short_hit_capture`` of ``signoff/steering.toml`` (bench ``runt``),
       ``hit_width_walk`` (stretch row, bench ``walk``) of ``signoff/interpolator.toml``.
   * - DR-35
     - The model agreed within 13.9 ps at typ but 28.5 ps at fast_hot at four intervals no bench
       uses.
     - minor
     - With the channel settled (DR-27, DR-28) and the fixes of DR-31 and DR-33, the charge run
       reading its levels at a quiet point of the CMFB phase pattern, the agreement is 1.7, 9.9
       and 9.0 ps at typ, slow_cold and fast_hot over the conversion bench's five hits (2.2, 9.4
       and 9.1 ps when the transistors ran the five hits in one deck).
     - ``model_agreement`` at typ, and ``make agreement`` at the three corners, recorded in
       ``doc/agreement.rst``.
   * - DR-36
     - A channel calibrated at one supply and temperature and run at another misses the
       time-error rows, because the offset moves with both.
     - serious
     - Datasheet and README say the calibration is repeated when either moves.
     - Datasheet (Conversion), README.
