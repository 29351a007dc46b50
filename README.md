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
| controller | `rtl/controller.sv`, co-simulated through d_cosim and Verilator (`rtl/controller_cosim.v`) |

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
cells are schematics with estimated wire loads, and the controller is co-simulated RTL. Each
figure comes from `signoff sim signoff/interpolator.toml BENCH --corner C` on the design of this
commit, at typ (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot
(ff, 1.32 V, 85 C, passives bcs), and `signoff run` in CI repeats every one of them.

| Row | Limit | typ | slow_cold | fast_hot | Worst margin |
|---|---|---|---|---|---|
ROWS

The model rows (inl, model_agreement, and the stretch rows rms_16_phases and dnl) and the logic
and flow rows have no bench yet and stand in `signoff/pending`. code_spread and idle_drift are
rows of our own configuration.

Other figures of the same runs:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
OTHERS

The conversion energy is negative because the CMFB phases stop during a conversion, so a
conversion costs slightly less than the same time spent armed. Power is the armed power plus
that difference at 50 kHz. A conversion takes about 0.95 us of dead time, which loses 4.6% of
hits at a 50 kHz Poisson rate.

The integrator alone, on its bias cell and loaded by the comparator (`signoff run
signoff/integrator.toml`, extracted layout), has a lowest loop margin (row phase_margin, at least
55 degrees) of 64.6, 65.6 and 64.4 degrees at typ, slow_cold and fast_hot (worst margin 9.4 degrees).

The single-conversion noise is an estimate from `.noise` (doc/noise.rst). The crossings of the
supply, temperature and process ranges that CI does not run, and a fixed-seed mismatch record of
the conversion, are in doc/crossings.rst.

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

## Use

Two commands on a fresh machine (IHP SG13G2 under `$PDK_ROOT`, ngspice 45 with d_cosim,
Verilator, Icarus Verilog, xschem, KLayout and `signoff` on the path):

```
make demo     # netlists, co-simulation library, then one typical conversion of four hits with its codes
make check    # the tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it needs and calls `make check`. On 8 cores it took 619 s, in which each
conversion run took about 410 s of CPU and each wake run about 405 s.

`signoff` is a tool that the project needs. It judges the benches against the locked limits in
`signoff/interpolator.limits.toml`, a copy of the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the open list `signoff/pending`, which also names every part of the specification that is
not built yet.

## Tree

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols, netlisted by `make` into build/netlist/ |
| rtl/ | controller and its co-simulation wrapper |
| tb/ | self-checking controller bench (Icarus), with a reset test |
| benches/ | ngspice decks of the signoff rows, their includes, measure scripts in measure/, block benches in blocks/ and noise benches in noise/ |
| sweeps/ | configurations of the block benches, the crossings and the noise benches, run outside CI |
| signoff/ | configuration, locked limits copy, open list |
| layout/ | KLayout script of the drawn integrator |
| scripts/ | picture of the layout, crossings and mismatch records, noise budget |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| doc/ | design review table, design notes, noise estimate, crossings record, layout picture |
