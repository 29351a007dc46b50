# gleam-stretch

gleam-stretch is a per-channel fine-time interpolator for a silicon-microstrip readout chip in
IHP SG13G2. The interval from a hit to the second rising edge of the 160 MHz clock (6.25 to
12.5 ns) is stretched 64 times by a dual-slope integrator and counted on the same clock, which
gives a fine code with a 97.7 ps bin. The channel runs from 1.08 to 1.32 V and -20 to 85 C and
is powered down between spills.

A hit steers the charge current I1 = 20 uA into the virtual grounds of a fully differential
folded-cascode OTA integrator (Cf = 2 pF each side, switched-capacitor common-mode feedback on
cap_cmim). From the second clock edge E2 the rundown current I2 = I1/64 discharges it, and the
controller counts cycles until the comparator fires. Both slopes use the same capacitors, so the
stretch factor is the ratio of unit devices in the mirror bank. Because the currents flow into
virtual grounds, their drains move by millivolts rather than by the whole output swing.

## Block diagram

```
                 vdd  vddd                                         clk (160 MHz)
                  |    |                                              |
 iref 1.25 uA -> mirror --i1p,i1n,i2p,i2n--> steering --sump,sumn--> integrator --outp,outn--> comparator --cmp-->+
                  ^                           ^   |  |                 ^   ^                      |              |
 bias --vbn,vbp,vcn,vcp,vcm-------------------|---|--|-----------------+   |                      |              v
                                              |   |  +--phi1_gated,phi2_gated                     |         controller
                                              |   +--hit_seen------------------------------------------> (SystemVerilog)
 hit (discriminator) -------------------------+                            +--reset-------------------------   |
                                                  <--pd, arm, run, phi1, phi2-------------------------------   |
                                                                                                       code, valid, overflow, mark
```
| Cell | Contents |
|---|---|
| bias | Constant-gm reference on rppd with a start-up latch, gate lines vbn, vbp, vcn, vcp and the common-mode reference vcm (source follower, about 6 kOhm) |
| mirror | Cascoded mirror bank fed by iref: 64-unit I1 and one-unit I2 in NMOS and PMOS, the sinks on a gate line fed from the PMOS line |
| steering | Hit capture flop clocked by the hit, charge and rundown logic, make-before-break switch drivers and the steering pairs on vddd, the CMFB phase hold (phases pass only while no hit is held) and two off devices that balance the summing nodes' junctions |
| integrator | Folded-cascode OTA, SC CMFB with a replica reference, two 2 pF cap_cmim, reset transmission gates, phase drivers |
| comparator | Band-limited resistive preamplifier with a built-in -15 mV threshold, gain stages, output inverter |
| interpolator | Top cell joining the five, with estimated wire loads |
| controller | `rtl/controller.sv`, co-simulated through d_cosim and Verilator (`rtl/controller_cosim.v`), and taken through the kit's stock OpenROAD flow (`flow/`) |
| model | `model/interpolator_model.sv`, a real-number SystemVerilog model of the five cells with the top cell's ports, and `model/channel_model.sv`, the model joined to the controller |

## Ports of the top cell

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | Analog supply, 1.08 to 1.32 V |
| vddd | supply | Steering logic supply, same range |
| iref | in | 1.25 uA into the pin from the chip's bias DAC |
| hit | in | Discriminator output, the rising edge is the hit |
| hit_seen, cmp | out | Latched hit and comparator decision, to the controller |
| pd, arm, run, reset, phi1, phi2 | in | From the controller. phi1 and phi2 reach the integrator through the steering cell's phase hold |

The controller adds `code[7:0]`, `valid`, `overflow` and `mark` for the chip. `mark` is high
for exactly the clock cycle that starts at E2, so the chip latches its coarse time with it. The
hit time is that edge less the calibrated interval of the code. The calibration holds at the
supply and temperature at which it was taken, because its offset moves with both, so it is
repeated when either moves.

## Results

The integrator, the mirror and the steering cell are simulated as their extracted layouts
(capacitance only, parallel fingers joined) in every bench. The bias cell and the comparator are
schematics with estimated wire loads, and the controller is co-simulated RTL. Every bench converts
on a settled channel: the conversion bench holds the channel's pd pin low, so it starts from its
converged operating point, and the wake bench compares its woken channel with the same channel
held awake. No bench's operating point needs ngspice's transient fallback. The model rows come
from the real-number model, whose parameters the model bench takes from block runs of the same
transistors at the same corner. Each figure comes from `.ci/run` on a fresh clone of commit
ea730b6 (`signoff run` on each configuration inside `make check`), at typ (tt, 1.2 V, 25 C),
slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The
integrator's own margin comes from the same run. The datasheet (`doc/datasheet.rst`) has the full
table, and `doc/design_notes.rst` (Drawn mirror and steering) compares each row with the run
before the two cells were drawn.

| Row | Limit | typ | slow_cold | fast_hot | Worst margin |
|---|---|---|---|---|---|
| bin_typ, bin (ps) | 94.8 to 100.6 at typ, 91.8 to 103.6 | 97.74 | 97.81 | 97.74 | 2.9 ps (typ), 5.8 ps |
| time_error_early (ps) | within 35 | -0.02 | -1.70 | 0.90 | 33.3 ps |
| time_error_late (ps) | within 35 | 0.32 | -2.25 | 1.21 | 32.7 ps |
| code_spread, each code against its own crossing (count outside the window) | at most 0 | 0 | 0 | 0 | met |
| stretch_spread, sigma/mean of 12 samples | at most 3% | 1.05% | 1.14% | 0.90% | 1.86 points |
| charge_current, I1p + I1n with nominal devices (uA) | 36 to 44 | 39.13 | 38.64 | 39.34 | 2.64 uA |
| pm_differential (deg) | at least 55 | 70.8 | 73.4 | 70.8 | 15.8 |
| pm_differential_reset (deg) | at least 55 | 65.2 | 66.3 | 65.2 | 10.2 |
| pm_common_mode (deg) | at least 55 | 88.3 | 86.5 | 89.2 | 31.5 |
| pm_common_mode_refresh (deg) | at least 55 | 77.1 | 84.9 | 78.2 | 22.1 |
| wake_code, against the same hit on a channel held awake (LSB) | within 1 | 0 | 0 | 0 | 1 LSB |
| wake_settle, mirror currents from 1 us after release (%) | at most 0.1 | 0.37 | 1.08 | 0.50 | not met, open |
| bias_startup, latest of three starts (ns) | at most 500 | 189 | 231 | 165 | 269 ns |
| power (mW) | at most 1.5, typ only | 0.326 | (0.210) | (0.516) | 1.17 mW |
| powerdown_current (uA) | at most 5 | 1.30 | 1.27 | 1.86 | 3.14 uA |
| idle_drift (ps) | within 35 | -0.27 | -0.05 | 1.11 | 33.9 ps |
| inl, model (LSB) | at most 1 | 0.051 | 0.106 | 0.053 | 0.89 LSB |
| model_agreement, model against transistors (ps) | at most 24, typ only | 4.5 | (9.9 at 3ebf42e) | (9.0 at 3ebf42e) | 19.5 ps |
| rms_16_phases, model, stretch row (ps) | at most 40, typ only | 30.3 | (29.1) | (31.4) | 9.7 ps |
| dnl, model, stretch row (LSB) | at most 0.3, typ only | 0.026 | (0.027) | (0.030) | 0.27 LSB |
| hit_width_walk, hits of 0.3, 1 and 3 ns against the same hits 20 ns wide, stretch row (ps) | at most 5 (our own) | 0.79 | 5.34 | 0.39 | missed at slow_cold, open |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | |
| flow_violations | 0 | 0 | | | |
| setup_slow, hold_slow, setup_fast, hold_fast (ns) | at least 0 | 0.179, 0.178, 0.368, 0.075 | | | 0.075 ns |

code_spread, idle_drift, wake_settle, charge_current and hit_width_walk are rows of our own
configuration. hit_width_walk compares three hits of 0.3, 1 and 3 ns with the same hits 20 ns
wide in a second deck, and at slow_cold it lies within the simulation's resolution: the same
20 ns deck moved its crossings by up to 5.1 ps of hit time when only the transient's step changed
(`doc/design_notes.rst`, Benches). It stands in `signoff/pending`.
charge_current holds I1 to the plan's 20 uA within 10%, since the OTA's 40 uA output branches,
the output swing and the noise budget are sized on it; its figures come from the stretch bench
of that run. wake_settle is not met:
the filter resistors of the mirror's gate lines carry the units' gate leakage, and a wake-up
starts the lines without that offset, which returns only with the filters' 5 to 9 us
(`doc/design_notes.rst`, Mirror). It stands in `signoff/pending`. The logic and flow rows run once,
with no process corner; the flow times its own slow and fast corners. The agreement at slow_cold
and fast_hot comes from `make agreement` at commit 3ebf42e (`doc/agreement.rst`), before the
mirror and the steering cell were drawn, and was not rerun.

The drawn blocks alone, in their own configurations of the same run:

| Configuration, row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| `signoff/integrator.toml`, phase_margin (deg) | at least 55 | 64.6 | 65.6 | 64.4 |
| `signoff/mirror.toml`, stretch_spread of the drawn mirror alone, 12 samples | at most 3% | 1.32% | 1.49% | 1.15% |
| `signoff/steering.toml`, powerdown_current of the drawn steering cell (uA) | at most 5 | 0.002 | 0.0002 | 0.106 |
| `signoff/steering.toml`, runt_delay, charge start against a 20 ns hit from 200 ps up (ps, our own) | at most 5 | 0.27 | 0.88 | 0.47 |
| `signoff/steering.toml`, short_hit_capture, lost hits of 200 ps and more (our own) | at most 0 | 0 | 0 | 0 |
| Widest lost and narrowest converted hit, steering cell alone (ps, runt) | | 100, 110 | 140, 150 | 60, 70 |

The stated minimum hit width is 200 ps at every corner. The runt rows and the lost and converted
widths come from `signoff sim signoff/steering.toml runt --corner C` at commit dc92bea, whose
bench loads the unit outputs with the drawn mirror's capacitance (150 and 3 fF in place of 250 and
10 fF in the run of ea730b6, which read 0.27, 0.75 and 0.28 ps). The mirror alone holds each
output at 0.55 V through a copy of its steering switch (bench `ratio`).

Other figures of the same runs:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Codes of the five hits in time order: lower, early, late, upper, lower again (conversion) | 105, 91, 134, 120, 105 | 105, 91, 134, 120, 105 | 105, 91, 134, 120, 105 |
| Crossing offset of the repeated hit less the first's, 4 us apart (ps, conversion.drift_ps) | -0.42 | 2.21 | 0.53 |
| Reset residual after a conversion, differential (mV) | 0.002 | 0.003 | -0.002 |
| Static power while armed (uW) | 326 | 210 | 516 |
| Wake hit less settled hit before quantisation (LSB, wake) | -0.012 | 0.057 | 0.004 |
| vcm at 700 ns after release, less the settled channel's (mV, wake; plan 1 mV, open) | 1.13 | 1.37 | -0.89 |
| Start-up after pd release, supply step and slow ramp (ns, startup) | 189, 160, 0 | 231, 217, 11 | 165, 118, 0 |
| Summing-node leakage of the armed integrator, sump and sumn (pA, idle) | 5.8, 5.8 | 3.4, 3.4 | -37.6, -37.6 |
| Stretch factor from kept charge and rundown (model bench) | 63.95 | 63.92 | 63.90 |
| Comparator threshold in place (mV), model bench | -16.3 | -13.0 | -21.4 |
| Model's window of accepted hits (ns) | 6.488 to 12.738 | 6.638 to 12.888 | 6.418 to 12.668 |
| Noise estimate of a single conversion at t_int = 12.5 ns (ps rms, model bench) | 11.1 | 10.9 | 12.0 |

The conversion energy is negative because the CMFB phases stop during a conversion, so a
conversion costs slightly less than the same time spent armed. Power is the armed power plus
that difference at 50 kHz. A conversion holds the channel for t_int + (code + 18) clock cycles,
0.84 us on average at typ, which loses 4.0% of hits at a 50 kHz Poisson rate.

The integrator alone, on its bias cell and loaded by the comparator (`signoff run
signoff/integrator.toml`, extracted layout), has a lowest loop margin (row phase_margin, at least
55 degrees) of 64.6, 65.6 and 64.4 degrees at typ, slow_cold and fast_hot (worst margin 9.4
degrees), as at commit 2e610d3.

The single-conversion noise is an estimate from `.noise` (doc/noise.rst). The crossings of the
supply, temperature and process ranges that CI does not run, and a fixed-seed mismatch record of
the conversion, are in doc/crossings.rst; they were made on the design before the mirror's
sinks' feeder moved ahead of the gate filter, and were not rerun since.

## Planted faults

Each `[[fault]]` of a configuration is a patch in `tests/faults/` that signoff applies to a copy
of the project, and the named row must go from met to missed. In the CI run of ea730b6 named
under Results (transistor rows with the integrator, mirror and steering extracted, inl on the
model):

| Fault | Check | Result |
|---|---|---|
| weak_startup_latch (bias start-up latch too weak) | bias_startup | caught, 6796 ns at slow_cold |
| late_run (run waits for a third synchroniser flop) | logic_bench | caught, 315 failed checks |
| iref_diode_half (two of the iref diode's four fingers drawn as feeder fingers, schematic and layout alike) | charge_current | caught, 70.1 to 87.3 uA |
| the same fault | inl | not caught: 0.125, 0.209 and 0.072 LSB at typ, slow_cold and fast_hot, inside 1 LSB; a listed miss in `signoff/pending` |
| c2_narrower_than_c1 (integrator layout) | lvs of `signoff/integrator.toml` | caught |
| mirror_unit_left_out (one I1n unit without its drain via) | lvs of `signoff/mirror.toml` | caught |

The iref fault is drawn in both views, so LVS still matches and the channel's benches simulate
it. The model follows the transistors there, and its INL limit of 1 LSB is looser than the 35 ps
error rows. The specification asks for a circuit fault that moves a figure of the model past its
limit, and that stays open until one is found.

## Layout

The integrator is drawn by `layout/integrator.py`, which places the kit's PCells and wires them at
explicit coordinates (`make layout` writes `build/layout/integrator.gds`, `make layout-png` the
picture `doc/integrator_layout.png`). The block is mirrored about its vertical centre line, with the
n side (sump, foldn, outn, capn) on the left. From the bottom up:

- C1 and C2 (2 pF each) side by side under the vss rail
- the tail M3, the input pair M1/M2 in two rows of common-centroid units with dummies at the row ends,
  a substrate tap row, the sinks M10/M11 interdigitated and the NMOS cascodes M8/M9
- the PMOS cascodes M6/M7 and the fold sources M4/M5, interdigitated, under the vdd rail, with the
  replica M41..M46 on the centre line and at the ends of the interdigitated rows
- above the vdd rail a strip with the CMFB switches on both sides and the phase and reset drivers in
  the middle, closed by a second vss rail, and the CMFB capacitors C6 C4 C3 C5 on top
- the reset switches M12..M15 beside the core, with the reset lines outside them

The summing nodes stay in the lower half, away from the phase lines in the strip, and the reset lines
reach the switches along the outer edges.

| Figure (`signoff run signoff/integrator.toml --only drc,lvs,pex`, extracted layout) | Value |
|---|---|
| Size, area | 80 um x 108.7 um, 8696 um2 |
| DRC (kit deck and its maximal deck, one thread) | no violation |
| LVS | 52 devices and 19 ports match |
| Wiring capacitance, integrator.wiring_fF | 340.5 fF |

The mirror is drawn by `layout/mirror.py` (`doc/mirror_layout.png`, beside the integrator at one
scale). Each polarity has one array of 15 x 7 single-finger units: the I2 unit at the centre, the
64 I1 units around it, and a ring of dummies with gate, source and drain on the rail, all gates
vertical. The cascodes sit above their units in five rows of 13 in the same map, with the I2
cascode at the centre. The diodes, feeders, power-down switches and the wake timer's devices
are in seven bias rows below the arrays, interdigitated where two devices share a gate line. The
filter resistors are rhigh serpentines with a dummy stripe at each end, XR2 and its bypass at the
left edge and XR1 at the right, and the wake timer's capacitor at the far right. The outputs
leave on the top edge, at least 10 um from the filtered gate lines and the cascode lines.

The steering cell is drawn by `layout/steering.py` (`doc/steering_layout.png`). Its switch row is
a mirror image about x = 0, the sump side on the left: each summing node carries one large and
one small switch and an off twin, so both nodes have the same PMOS and NMOS drain area (0.760 and
0.380 um2 each). The twins continue the fingers of the switches that they balance. The summing
nodes, vcm and the four unit currents leave on the top edge. Below the switches sit the switch
drivers, the hit capture flop and the receivers with the phase gating, in three rows on vddd,
with their pins on the bottom edge.

| Figure (`signoff run signoff/CELL.toml`, extracted layout) | mirror | steering |
|---|---|---|
| Size, area | 247.1 um x 70.1 um, 17319 um2 | 36.2 um x 33.2 um, 1200 um2 |
| DRC (kit deck, one thread) | no violation | no violation |
| LVS | 48 devices and 8 ports match | 88 devices and 19 ports match |
| Devices in the extraction, one a finger | 693 | 116 |
| Wiring capacitance, CELL.wiring_fF | 1323 fF | 104 fF |

Every bench of the channel simulates the three drawn cells extracted (capacitance only), with
the parallel fingers of each device joined into one device by `scripts/merge_fingers.py`
(`make extracted`). The joined device keeps the total width, the junction areas and perimeters of
its fingers, and its schematic name where exactly one schematic device has its nets. Every
capacitor is kept. The three drawn cells' 987 extracted devices become 195, and a stretch
bench sample at typ took 16.9 s in place of 27.7 s with the integrator alone drawn
(`signoff sim signoff/interpolator.toml stretch --corner typ --samples 0`, the same charge
current of 39.104 uA and factor of 63.92). The
kit divides mismatch by the square root of the device area, so a joined device draws the same
spread as its fingers. The drawn cells' own configurations (`signoff/integrator.toml`,
`signoff/mirror.toml`, `signoff/steering.toml`) simulate the extraction finger by finger.

## Use

Two commands on a fresh machine (IHP SG13G2 under `$PDK_ROOT`, ngspice 45 with d_cosim,
Verilator, Icarus Verilog, xschem, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, and `signoff` on the path):

```
make demo     # netlists, layout, co-simulation library, then one typical conversion of four hits with its codes
make check    # the tests, then signoff run on every configuration in signoff/
```

Outside CI, `make crossings` and `make mismatch` write doc/crossings.rst, `make agreement` doc/agreement.rst, `make layout-png` the
pictures of the layouts, `make plots` the datasheet's plots (it installs matplotlib into the
project's venv), and `python3 scripts/noise_budget.py --corner C --run` the noise estimate of
doc/noise.rst.

`.ci/run` installs what it needs and calls `make check`. CPU per run on the fresh clone of
ea730b6, 8 cores, read as ngspice's analysis time of each deck: a conversion of five hits 856,
857 and 900 s at typ, slow_cold and fast_hot (1372 to 1456 s before the drawn cells' fingers were
joined); a walk run 939 to 974 s in its two decks side by side; a wake run 657 to 679 s in its
two decks; the agreement 1395 s at typ; a model run 137 to 170 s in its transient block runs,
beside its .noise decks and Icarus; a stretch sample 28 s on average; a power-down run 66 to
77 s. The spec group of `signoff/interpolator.toml` took 1126 s of wall time and its planted
faults 208 s after it, the other three configurations ran beside it, and the whole of CI took
1388 s, inside the specification's aim of 30 minutes.

`signoff` is a tool that the project needs. It judges the benches against the locked limits in
`signoff/interpolator.limits.toml`, `signoff/integrator.limits.toml`,
`signoff/mirror.limits.toml` and `signoff/steering.limits.toml`, copies of the specification's
limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the open list `signoff/pending`, which also names every part of the specification that is
not built yet.

## Tree

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols, netlisted by `make` into build/netlist/ |
| rtl/ | controller and its co-simulation wrapper |
| model/ | real-number model of the channel, and the model joined to the controller |
| tb/ | self-checking logic bench around the model with its reset test (Icarus), and the driver of the model bench |
| flow/ | OpenROAD configuration, SDC and run script of the controller |
| benches/ | ngspice decks of the signoff rows, their includes, measure scripts in measure/, block benches in blocks/, the model's block runs in model/ and noise benches in noise/ |
| sweeps/ | configurations of the block benches, the crossings and the noise benches, run outside CI |
| signoff/ | configuration, locked limits copy, open list |
| layout/ | KLayout scripts of the drawn integrator, mirror and steering cell, and their shared drawing primitives |
| scripts/ | model, agreement and walk benches, calibration, code density, plots, pictures of the layouts, crossings and mismatch records, noise budget, joining of extracted fingers |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | datasheet and its plots, design review table, design notes, noise estimate, crossings record, layout picture |
