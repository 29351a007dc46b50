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
| steering | Edge-set hit latch, charge and rundown logic, make-before-break switch drivers and the steering pairs on vddd, the CMFB phase hold (phases pass only while the latch is clear) and two off devices that balance the summing nodes' junctions |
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
hit time is that edge less the calibrated interval of the code.

## Results

The integrator is simulated as its extracted layout (capacitance only) in every bench. The other
cells are schematics with estimated wire loads, and the controller is co-simulated RTL. Every
bench converts on a settled channel: the conversion bench holds the channel's pd pin low, so it
starts from its converged operating point, and the wake bench compares its woken channel with the
same channel held awake. No bench's operating point needs ngspice's transient fallback. The model
rows come from the real-number model, whose parameters the model bench takes from block runs of
the same transistors at the same corner. Each figure comes from `.ci/run` on a fresh clone of
commit 3ebf42e (`signoff run signoff/interpolator.toml` inside `make check`), at typ (tt, 1.2 V,
25 C), slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs).
Every row but model_agreement and charge_current has the same figure as in the runs of one bench
at one corner (`signoff sim signoff/interpolator.toml BENCH --corner C`) at commit 6ee8cff; the
agreement moved from 2.2 to 1.7 ps at typ when its transistors came to run in two parts. The
integrator's own margin comes from commit 2e610d3, whose integrator is the same. The datasheet (`doc/datasheet.rst`) has the full table.

| Row | Limit | typ | slow_cold | fast_hot | Worst margin |
|---|---|---|---|---|---|
| bin_typ, bin (ps) | 94.8 to 100.6 at typ, 91.8 to 103.6 | 97.81 | 97.96 | 97.78 | 2.8 ps (typ), 5.6 ps |
| time_error_early (ps) | within 35 | 0.24 | -5.64 | 0.25 | 29.4 ps |
| time_error_late (ps) | within 35 | 0.86 | 2.83 | 0.44 | 32.2 ps |
| code_spread, each code against its own crossing (count outside the window) | at most 0 | 0 | 0 | 0 | met |
| stretch_spread, sigma/mean of 12 samples | at most 3% | 1.11% | 1.24% | 0.97% | 1.76 points |
| charge_current, I1p + I1n with nominal devices (uA) | 36 to 44 | 39.10 | 38.61 | 39.28 | 2.61 uA |
| pm_differential (deg) | at least 55 | 70.2 | 73.3 | 70.0 | 15.0 |
| pm_differential_reset (deg) | at least 55 | 65.1 | 66.5 | 64.9 | 9.9 |
| pm_common_mode (deg) | at least 55 | 90.7 | 89.0 | 91.9 | 34.0 |
| pm_common_mode_refresh (deg) | at least 55 | 79.9 | 88.0 | 81.1 | 24.9 |
| wake_code, against the same hit on a channel held awake (LSB) | within 1 | 0 | 0 | 0 | 1 LSB |
| wake_settle, mirror currents from 1 us after release (%) | at most 0.1 | 0.29 | 1.09 | 0.59 | not met, open |
| bias_startup, latest of three starts (ns) | at most 500 | 189 | 231 | 165 | 269 ns |
| power (mW) | at most 1.5, typ only | 0.326 | (0.210) | (0.516) | 1.17 mW |
| powerdown_current (uA) | at most 5 | 1.29 | 1.26 | 1.86 | 3.14 uA |
| idle_drift (ps) | within 35 | -0.39 | -0.16 | 1.05 | 34.0 ps |
| inl, model (LSB) | at most 1 | 0.051 | 0.113 | 0.095 | 0.89 LSB |
| model_agreement, model against transistors (ps) | at most 24, typ only | 1.7 | (9.9) | (9.0) | 22.3 ps |
| rms_16_phases, model, stretch row (ps) | at most 40, typ only | 29.6 | (30.6) | (29.2) | 10.4 ps |
| dnl, model, stretch row (LSB) | at most 0.3, typ only | 0.031 | (0.030) | (0.026) | 0.27 LSB |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | |
| flow_violations | 0 | 0 | | | |
| setup_slow, hold_slow, setup_fast, hold_fast (ns) | at least 0 | 0.179, 0.178, 0.368, 0.075 | | | 0.075 ns |

code_spread, idle_drift, wake_settle and charge_current are rows of our own configuration.
charge_current holds I1 to the plan's 20 uA within 10%, since the OTA's 40 uA output branches,
the output swing and the noise budget are sized on it; its figures come from the stretch bench
of that run. wake_settle is not met:
the filter resistors of the mirror's gate lines carry the units' gate leakage, and a wake-up
starts the lines without that offset, which returns only with the filters' 5 to 9 us
(`doc/design_notes.rst`, Mirror). It stands in `signoff/pending`. The logic and flow rows run once,
with no process corner; the flow times its own slow and fast corners. The agreement at slow_cold
and fast_hot comes from `make agreement` (`doc/agreement.rst`).

Other figures of the same runs:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Codes of the five hits in time order: lower, early, late, upper, lower again (conversion) | 103, 89, 132, 118, 103 | 102, 88, 131, 117, 102 | 104, 90, 133, 119, 104 |
| Crossing offset of the repeated hit less the first's, 4 us apart (ps, conversion.drift_ps) | -0.84 | 6.15 | -0.52 |
| Reset residual after a conversion, differential (mV) | 0.002 | 0.003 | -0.002 |
| Static power while armed (uW) | 326 | 210 | 516 |
| Wake hit less settled hit before quantisation (LSB, wake) | 0.014 | 0.047 | -0.002 |
| vcm at 700 ns after release, less the settled channel's (mV, wake; plan 1 mV, open) | -0.03 | 1.65 | -0.70 |
| Start-up after pd release, supply step and slow ramp (ns, startup) | 189, 160, 0 | 231, 217, 11 | 165, 118, 0 |
| Summing-node leakage of the armed integrator, sump and sumn (pA, idle) | 13.5, 13.5 | 11.5, 11.5 | -32.7, -32.6 |
| Stretch factor from kept charge and rundown (model bench) | 63.94 | 63.91 | 63.88 |
| Comparator threshold in place (mV) and delay (ns), model bench | -16.3, 29.2 | -13.0, 35.4 | -21.3, 24.1 |
| Model's window of accepted hits (ns) | 6.597 to 12.847 | 6.823 to 13.073 | 6.497 to 12.747 |
| Noise estimate of a single conversion at t_int = 12.5 ns (ps rms, model bench) | 11.1 | 10.9 | 11.9 |

The conversion energy is negative because the CMFB phases stop during a conversion, so a
conversion costs slightly less than the same time spent armed. Power is the armed power plus
that difference at 50 kHz. A conversion holds the channel for t_int + (code + 18) clock cycles,
0.84 us on average at typ, which loses 4.0% of hits at a 50 kHz Poisson rate.

The integrator alone, on its bias cell and loaded by the comparator (`signoff run
signoff/integrator.toml` at commit 2e610d3, extracted layout), has a lowest loop margin (row
phase_margin, at least 55 degrees) of 64.6, 65.6 and 64.4 degrees at typ, slow_cold and fast_hot
(worst margin 9.4 degrees).

The single-conversion noise is an estimate from `.noise` (doc/noise.rst). The crossings of the
supply, temperature and process ranges that CI does not run, and a fixed-seed mismatch record of
the conversion, are in doc/crossings.rst; they were made on the design before the mirror's
sinks' feeder moved ahead of the gate filter, and were not rerun since.

## Planted faults

Each `[[fault]]` of a configuration is a patch in `tests/faults/` that signoff applies to a copy
of the project, and the named row must go from met to missed. In the CI run of 3ebf42e named
under Use (transistor rows with the integrator extracted and the other cells as schematics, inl
on the model):

| Fault | Check | Result |
|---|---|---|
| weak_startup_latch (bias start-up latch too weak) | bias_startup | caught, 6796 ns at slow_cold |
| late_run (run waits for a third synchroniser flop) | logic_bench | caught, 315 failed checks |
| iref_diode_one_unit (mirror's iref diode drawn as one unit) | charge_current | caught, 84 to 135 uA |
| the same fault | inl | not caught: 0.66, 0.66 and 0.63 LSB, inside 1 LSB; a listed miss in `signoff/pending` |
| c2_narrower_than_c1 (integrator layout) | lvs of `signoff/integrator.toml` | caught |

The iref fault also breaks the transistor conversion at typ (bin 150.3 ps, interior errors 67.5
and 65.4 ps, `signoff sim signoff/interpolator.toml conversion --corner typ` on a patched copy
of befbe1c, integrator extracted),
but a conversion as a fault would add 16 minutes of CPU to CI. The model's INL of 0.66 LSB
(64 ps) at typ is close to those interior errors after the same two-point calibration, so the
model follows the bent charge; the INL limit of 1 LSB is looser than the 35 ps error rows. The
specification asks for a circuit fault that moves a figure of the model past its limit, and that
stays open until one is found.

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
picture of the layout, `make plots` the datasheet's plots (it installs matplotlib into the
project's venv), and `python3 scripts/noise_budget.py --corner C --run` the noise estimate of
doc/noise.rst.

`.ci/run` installs what it needs and calls `make check`. CPU per run on the fresh clone of
3ebf42e, 8 cores, with the machine loaded by the other runs: a conversion of five hits 1372,
1382 and 1456 s at typ, slow_cold and fast_hot; a wake run two decks of 660 to 700 s side by
side; the agreement 2050 s in six runs, its conversion in two parts of 2.8 and 3.8 us side by
side, so that it took 787 s of wall time (it took about 880 s of wall time as one part); a model
run 275 to 327 s in its three transient block runs, beside its .noise decks, and about 90 s of
Icarus; a stretch sample 22 to 28 s (the CMFB settles over four phase periods where it took
nine); a power-down run 147 to 165 s. The spec group took 1659 s of wall time, the planted
faults 383 s after it, and the whole of CI 2077 s, over the specification's aim of 30 minutes
on this machine. The power-down bench, unchanged, took 109 to 149 s a run on the fresh clone of
0119b60 a few hours earlier, so the machine ran about 20% slower for this run.

`signoff` is a tool that the project needs. It judges the benches against the locked limits in
`signoff/interpolator.limits.toml` and `signoff/integrator.limits.toml`, copies of the
specification's limits. Its last line is the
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
| layout/ | KLayout script of the drawn integrator |
| scripts/ | model and agreement benches, calibration, code density, plots, picture of the layout, crossings and mismatch records, noise budget |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | datasheet and its plots, design review table, design notes, noise estimate, crossings record, layout picture |
