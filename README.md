# lonmdac

lonmdac is a hard macro for IHP SG13G2: the 2.5-bit first stage of a 10-bit, 5 MS/s pipelined ADC, built from sg13_lv devices for 1.14 to 1.26 V and -40 to 125 C. Each 200 ns conversion samples a 1.0 Vpp differential input on a bottom-plate-sampled flip-around MDAC in ph1, resolves one of seven levels with six StrongARM comparators at the end of ph1, and amplifies the residue by four in ph2, ready for the next stage at the falling edge of ph2. Redundancy of Vref/8 absorbs comparator offset, so only the MDAC needs 10-bit accuracy. A 5-bit capacitor array on the feedback capacitor trims the interstage gain in production. The stage sleeps between bursts, and its first conversion after wake-up is valid.

Release 0.2 closes the corners and fixed-seed mismatch on the schematic, mends what the review of Release 0.1 found, and draws the MDAC core (ota, cmfb, caparray and trimarray) as one cell, clean in DRC and LVS, whose extracted netlist every stage testbench simulates. The error model, the digital correction logic and the datasheet are not built yet.

## Block diagram

```
             ph1 ph2 pd                        trim[4:0]
               |  |  |                             |
            +--v--v--v--+  p1 p1a p1d p2 p2d cmp +--v--------+
            |  clkgen   |----------------------->| trimarray |--+
            +-----------+          |             +-----------+  |
                                   v                            v
 inp,inn --+--[bootsw]--> bottom plates   caparray (Cf, 6 DAC units) --sum--> [ ota ] --+--> outp,outn
           |                  ^                                                ^     ^     |
           |                  | vrefp/vrefn per decision                       |     |     |
           |            +-----+------+                         vrefn (top      | [ cmfb ]<-+
           |            |  dacdrv x6 |<-- test, force[5:0]     plate reset) ---+     ^
           |            +-----^------+                                              | vcm
           |                  | set/reset                       +-------+  bias lines
           +----------> [strongarm x6] <-- taps -- [ ladder ]   | bias  |---> ota, cmfb
                              ^ cmp          vrefp, vrefn ^     +---^---+
                                                   pd ----+---------+
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | in | input, 1.0 Vpp differential about 0.6 V |
| outp, outn | out | residue, valid at the falling edge of ph2; drives 0.5 pF per side and the next stage's comparators; held at vcm from power-down until the first ph1 after the release |
| vrefp, vrefn, vcm | in | references of 0.85, 0.35 and 0.6 V from 25 ohm; Vref is vrefp - vrefn at the pins |
| ph1, ph2 | in | two-phase non-overlapping clock, 5 MHz, 95 ns high, 2.5 ns apart |
| pd | in | power-down, active high; the release is taken at a ph2 rising edge and the clocks restart at the next ph1 rising edge |
| trim[4:0] | in | feedback trim code (pins trim0 to trim4), 16 nominal |
| test, force[5:0] | in | with test high, force[5:0] (thermometer) replaces the comparator decisions |
| d[5:0] | out | decisions (thermometer, pins d0 to d5), valid from 5 ns after ph2 rises to the end of ph2 |

The code is D = (number of ones in d) - 3 and the residue is R = 4 Vin - D Vref.

## Design

The MDAC samples on 125 fF cap_cmim units, eight per side: two form Cf and six are DAC units, one per comparator, so the gain is (Cf + 6 Cu)/Cf = 4. The top plates sit at vrefn (0.35 V), so the top-plate switches are plain NMOS; the bottom plates are driven by a bootstrapped NMOS switch with one boosted gate for the seven plates of each side. In ph2 each DAC unit goes to vrefp or vrefn through a PMOS or NMOS switch that closes only once its comparator's decision is latched; the two switch gates of a unit are cross-coupled, so a unit can never connect both references. Cf flips around to the output through a transmission gate. The Cf, DAC and CMFB switches open on ph2d, about 1.5 ns after ph2 falls, so the next stage has sampled before this stage opens its loop.

The OTA is a PMOS-input folded cascode with a common-source PMOS second stage and Miller compensation with an rppd nulling resistor. Its first-stage common mode has a local loop, and in ph1, while the outputs are shorted, a small transmission gate joins the first-stage outputs so that the stage cannot saturate on its own offset; the output common mode is set by a switched-capacitor CMFB refreshed in ph1 from vcm and a replica of the output sink. In the first ph1 after a release from power-down the CMFB's init phase resets the outputs to vcm and the control plates to the replica. From power-down until that init phase a small clamp holds both outputs at vcm, so the next stage never samples an amplifier that has no clocks.

The trim array adds or subtracts feedback capacitance in binary steps. Each output drives a 20 fF / 600 fF capacitive divider, and each trim unit's far plate sits on the same-side divider (adds feedback) or the opposite one (subtracts), selected statically by its code bit. Code 16 is nominal.

The sub-ADC is an rppd ladder of sixteen 375 ohm units between the reference pins, with series switches that open in power-down, 1.5 pF on each tap and 2 pF on each reference pin, six StrongARM comparators with two input pairs each, and six latch-and-driver cells with the test multiplexer. The comparators fire on cmp, which rises with p1a at the sampling instant; the bottom-plate switches open on p1d only after every decision is made (1.4 to 2.7 ns later), and p2 waits for p1d, so the bottom plates' turn-off kick never reaches a decision (doc/redundancy.rst). The bootstrapped switch splits its gate discharge across a gate-drain-tied device and two devices with their gates at vdd, so no device sees more than the swing on its own pins. A beta-multiplier biases the OTA and the CMFB replica with 10 uA each. The clock generator makes the gated and delayed phases from ph1 and ph2, samples a power-down release on a ph2 rising edge and starts the clocks at the next ph1 rising edge.

| Cell | Contents | Devices |
|---|---|---|
| ota | folded-cascode two-stage OTA, first-stage common-mode loop, ph1 balance switch, power-down | 39 MOS, 2 cap_cmim, 2 rppd |
| cmfb | switched-capacitor CMFB, replica, init switches | 20 MOS, 4 cap_cmim |
| caparray | 16 unit capacitors, top-plate, Cf and output reset switches | 8 MOS, 16 cap_cmim |
| trimarray | 5-bit trim per side, output dividers, code complements | 54 MOS, 14 cap_cmim |
| bootsw | bootstrapped bottom-plate switch, seven outputs, protected discharge | 28 MOS, 5 cap_cmim |
| strongarm | StrongARM comparator, two input pairs | 17 MOS |
| dacdrv | SR latch, test multiplexer, cross-coupled switch gates, four DAC switches | 54 MOS |
| ladder | 16-unit rppd ladder, power-down switches, tap and pin decoupling | 2 MOS, 16 rppd, 8 cap_cmim |
| bias | beta multiplier with start-up and power-down | 13 MOS, 1 rppd |
| clkgen | clock gating, phase delays, comparator clock, init | 92 MOS |
| clamp | output hold from power-down to the init phase, CMFB control pull-down | 13 MOS |

The leaf cells are xschem schematics with symbols in cells/. The MDAC core is cells/core.sch, which joins ota, cmfb, caparray and trimarray with wires, and its layout is drawn by layout/core.tcl (Magic, the kit's device generators): the sixteen unit capacitors as a common-centroid checkerboard with a dummy ring, the input pair and the second-stage pair interdigitated with dummies, each summing node between ground shields, and guard rings on every device. The core is 189.7 um by 514.8 um (97,706 um2; doc/core_layout.png). The stage is hand-written SPICE in stage/lonmdac.spice with estimated wire loads on the nets between the cells that are not drawn. The stage has 723 MOS devices. The older leaf schematics place every device with net labels on a grid; core and clamp are drawn with wires.

## Use

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), xschem, Python 3 with pytest, and `signoff`, the sign-off command installed on the build machines, which judges every bench against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

```
make sim      # netlists the cells, then converts every test point once at the typical corner
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make sim` runs the conv testbench at tt through `signoff sim` and prints, for each test point, the sampled input, the code, the residue, the pin Vref and the input-referred error. `make check` is what CI runs (.ci/run installs what it needs first): it netlists the cells, draws the core (`make layout`, about 5 s), runs the unit tests and then `signoff run` on signoff/lonmdac.toml (the stage, with the core extracted) and signoff/core.toml (the core's DRC, LVS, extraction, its own row and the layout fault). Outside CI, `make blocks` runs the block testbenches in benches/cells at tt, `make -k -j8 crossed` runs the stage testbenches at the crossed corners of benches/crossed/crossed.toml, `make -k -j8 sweeps` records the wake-up time against the release phase, the 100 us supply ramp, settling against phase margin and the next stage's sampling skew, and `make picture` redraws doc/core_layout.png from the layout.

| Path | Contents |
|---|---|
| cells/ | leaf cells and the core, xschem schematics and symbols |
| layout/ | the core's Magic script, the EXTBlock fix-up for its resistors and the picture script |
| stage/lonmdac.spice | the stage, instantiating the cells |
| benches/ | testbenches of the stage (conv, settle, loop, wake, start, power, pd, offset, stress, thresholds), of the core (core) and the shared testbed |
| benches/cells/ | block testbenches and the switch sweep |
| benches/crossed/, benches/sweeps/ | the crossed-corner configuration and the swept wake-up deck, outside CI |
| lonmdac/ | measurement code (measure.py, stress.py) and the trim procedure (trim.py) |
| signoff/ | configurations of the stage and the core, the locked limits and the pending list |
| tests/ | unit tests of the measurement code and the trim procedure; tests/faults holds the planted faults |
| doc/ | design review, design failures, redundancy budget, switch sweep, core layout picture |

Every testbench drives the inputs through 50 ohm and the references through 25 ohm, buffers the clock pins through kit standard cells, and loads the residue with the next stage (one subcircuit, nextstage, in benches/testbed.spice): 0.5 pF of cap_cmim per side, bottom-plate sampled on ph2 with its top plates held at 0.35 V in ph1 as its own summing node would hold them, and six StrongARM comparators. The residue is read on that load after the next stage has sampled it. The testbenches start asleep and release pd at 90 ns, so the first conversion goes through the CMFB's init phase as in use. The testbed also places a source corner every 0.2 ns in the few nanoseconds after each clock edge where the latches regenerate, so that ngspice never takes one long time step across the start of a regeneration (doc/failures.rst, "Time step collapse, the cause"). Devices that must mismatch (unit capacitors, comparator input pairs, ladder units, the amplifier's input and output pairs) are separate instances; devices drawn with m > 1 (current mirrors, the binary trim units) share one mismatch draw, which overstates their mismatch.

The conv testbench converts 18 test points: plus and minus 0.98 Vref, 2 mV either side of each of the six thresholds (taken from the pin Vref), and four inputs within 40 mV of a threshold with the decision forced one level off through the test pins. The thresholds testbench finds each threshold in the stage with three bisection tests (steps of 20 and 10 mV) and reports the far end of the 10 mV bracket.

The trim procedure (lonmdac/trim.py, bench trim) forces decision 0 through the test pins and measures the residue step between two DC inputs (plus and minus 0.1 Vref; with the decision fixed, the DAC term cancels) at codes 0, 16 and 31. It checks that code 16 lies on the line through the other two (a reversed bit order puts it next to code 1), predicts the code nearest to a gain of four at 27 C and 1.2 V, measures that code, walks towards the ideal gain one code at a time (at most four) until two measured codes bracket it, and keeps the better of the two. It then measures the gain with that code at 1.14 and 1.26 V and -40 and 125 C.

## Results

The corner columns are the clean-clone CI run of `make check` on commit f6e3511, with every stage testbench simulating the core as extracted from its layout and every other cell from its schematic, at tt (tt, 1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C), ss_cold (ss, 1.14 V, -40 C) and ff_cold (ff, 1.26 V, -40 C), resistors and capacitors at their matching corners. The schematic column is one `signoff sim --schematic` run of conv, settle, loop and wake with the schematic core on an earlier commit (dc5c0e1, before the testbenches gained cshunt and the time-step grid, with the longer conv and wake testbenches); a dash there is a run that stopped with a time step too small. Figures are worst over the row's runs at each corner.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Schematic core (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|---|---|---|---|
| function_tt, function | conv.error_mv | at most 0.49 mV | 0.102 | 0.077 | 0.096 | 0.110 | -, 0.068, 0.054, 0.011 |
| settle_error | settle.error_mv | at most 0.49 mV | 0.004 | 0.020 | 0.043 | 0.014 | 0.006, 0.008, -, 0.008 |
| ota_pm | loop.pm_deg | at least 60 deg | 71.3 | 72.1 | 71.0 | 70.4 | 81.3, 81.6, 80.7, 80.8 |
| cm_loop_pm | loop.cm_pm_deg | at least 45 deg | 78.2 | 80.1 | 77.8 | 75.7 | 83.6, 84.9, 83.4, 81.3 |
| bias_start | start.current_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | |
| bias_current (project) | start.current_ua | 5 to 15 uA | 10.06 | 11.33 | 7.00 | 9.89 | |
| wake_time | wake.time_ns | at most 1000 ns | 494 | 494 | 494 | 494 | |
| wake_residues (project) | wake.error_mv | at most 0.49 mV | 0.010 | 0.011 | 0.026 | 0.011 | -, 0.022, 0.200, 0.002 |
| pd_current at -40 C | pd.current_ua | at most 10 uA | 0.029 | 0.017 | 0.017 | 0.038 | |
| pd_current at 125 C | pd.current_ua | at most 10 uA | 1.51 | 0.50 | 0.50 | 4.76 | |
| active_power | power.active_mw | at most 2.4 mW | 0.652 | | | | |
| gain_error (27 C, 1.2 V) | trim.gain_error_pct | at most 0.1 % | 0.002 | 0.005 | | 0.018 | |
| gain_drift | trim.drift_error_pct | at most 0.2 % | 0.070 | 0.027 | | 0.118 | |
| gain_error_mismatch (tt, 5 seeds) | trim.gain_error_pct | at most 0.1 % | 0.005 to 0.019 | | | | |
| gain_drift_mismatch (tt, 5 seeds) | trim.drift_error_pct | at most 0.2 % | 0.054 to 0.070 | | | | |
| output_offset (project) | offset.offset_mv | at most 6 mV | 0.014 | 0.018 | 0.012 | 0.012 | |
| output_offset_mismatch (project, tt, 5 seeds) | offset.offset_mv | at most 6 mV | 0.43 to 2.36 | | | | |
| threshold_shift (project) | thresholds.threshold_shift_mv | at most 15 mV | 10.0 | 10.0 | 10.0 | 10.0 | |
| threshold_shift_mismatch (project, tt, 5 seeds) | thresholds.threshold_shift_mv | at most 40 mV | 20.0 in every sample | | | | |
| switch_stress (project) | stress.stress_ratio | at most 1.0 | 1.000 | 1.000 | 1.000 | 1.000 | |
| core_settle_error (core alone) | core.error_mv | at most 0.49 mV | 0.0025 | 0.0149 | 0.0217 | 0.0024 | |

Both verdicts of that run are as expected: signoff/core.toml ends in SIGNOFF PASS, and signoff/lonmdac.toml in SIGNOFF OPEN, because everything that failed is on signoff/pending (the error model, the logic, its flow and the datasheet, which are not built yet). Every locked and project row that runs on transistors gives a value at every corner it runs at and is met; the stretch row for wake-up within 300 ns is missed (494 ns at every corner; 300.5 to 496.5 ns against the release phase at tt, make sweeps). The core has zero DRC errors and its layout matches its schematic (159 devices, 45 ports; 3,269 fF of extracted wiring). Both planted faults are caught: the start-up injector's gate on vss (tests/faults/bias_startup_gate.patch) fails bias_current and bias_start, and the missing via under the capacitors' top plates (tests/faults/layout_cap_top_via.patch) fails LVS.

The thresholds figures are the far ends of 10 mV bisection brackets, so they bound the shift rather than measure it: the four-test testbench of the earlier CI run on commit e7dbfbb read 4.0 mV at every corner and 12 to 20 mV on the same five samples (doc/redundancy.rst). The power-down current is the mean from 1.0 to 1.4 us of the run with the clock running; the CI run on commit 4601ad4 took it from 2.0 to 2.4 us and read within 2% of these figures at every corner and temperature.

Active power is 0.652 mW at tt. The trim bench chooses code 19 at tt and ff_cold, 18 at ss_hot and codes 17 to 22 with mismatch; the step is about 0.045% and the span 1.4%. In mismatch sample 2 the line through codes 0, 16 and 31 predicts code 21, and the walk measures codes 22 and 23 and keeps 22 (0.019%). Outside CI, make crossed ran the stage testbenches at the crossed corners (doc/crossed.rst) and make sweeps recorded the wake-up time against the release phase, the 100 us supply ramp, settling against phase margin and the next stage's sampling skew (doc/design_review.rst, DR6, DR8, DR10, R3-4).

The CI run took 25.5 minutes on 8 cores and 182 CPU-minutes from a clean clone (the core's configuration about 1.5 minutes, the stage's testbenches 23.8 minutes); the run before it, on 706c29c, took 30.1 minutes and 219 CPU-minutes: its trim procedure often needed a third simulation, and every bench ran 15 to 30% slower than in this run on the same machine. On a 2-core machine expect about 95 minutes, against CI's limit of 120. Commits after f6e3511 change only documentation.

| Bench | Runs | Minutes each (8 runs in parallel on 8 cores) |
|---|---|---|
| conv | 4 corners | 4.1 to 4.7 |
| settle | 4 corners | 3.4 to 4.3 |
| loop | 4 corners | 3.0 to 4.0 |
| wake | 4 corners | 5.0 to 5.7 |
| start | 4 corners | under 0.1 |
| power | tt | 2.5 |
| pd | 4 corners at -40 and 125 C | 0.8 to 1.1 |
| offset | 4 corners and 5 mismatch samples | 0.8 to 1.1 |
| stress | 4 corners | 0.2 to 0.3 |
| thresholds | 4 corners and 5 mismatch samples | 3.6 to 4.2 |
| trim | 3 corners and 5 mismatch samples | 6.4 to 7.3 |
| core (signoff/core.toml) | 4 corners, with DRC, LVS and extraction | about 1.5 in all |

The minutes are wall-clock minutes of each run while up to eight ran at once, read from the run folders' file times; each run is one ngspice process on one thread, so they are also its CPU minutes. The two planted faults rerun start at every corner in 3 s.

## Known weaknesses

- The first residue after a release is the least accurate of a wake-up: 0.026 mV input-referred at ss_cold with the extracted core (release 1 ns after a ph2 edge, from the operating point asleep), against the 0.49 mV of the project's wake_residues row. With the schematic core and the earlier, longer wake testbench it read 0.20 mV after a release 5.5 ns before a ph2 edge, because the next stage's small sampling switches recover the step from the clamped vcm slowly at ss_cold.
- The output common mode sits 10 mV above vcm at ss_hot and 10 to 16 mV below it at the other corners (offset testbench, CI run on f6e3511), because the CMFB replica does not track the output stage exactly. At full-scale residue at ss_hot the outputs then reach about 0.84 V, which leaves about 0.3 V across the output PMOS at 1.14 V; conv passes at ±0.98 Vref there.
- The extracted core has less phase margin than its schematic (about 71 against 81 degrees) because the summing nodes and the compensation nodes carry 76 to 128 fF of wiring; every row still holds.
- The stress figure of the bootstrapped switch is taken against the larger of the supply and the swing that reaches the cell's own pins, because the kit's clock buffers and clkgen overshoot the rails by 2 to 4 percent; against the supply alone it reads 1.021 to 1.039. The boosted gate sits 1.87 to 2.00 V above the grounded substrate, which an NMOS bootstrapped switch without an isolated well cannot avoid; that figure is printed and not judged.
- The clock generator takes a release that falls in the 2.5 ns gap before a ph2 rising edge one period later, so the wake-up time depends on the release phase: 300.5 to 496.5 ns at tt (make sweeps). The 300 ns stretch row is missed by 0.5 ns at the best phase.
- ngspice retries a rejected time step from the failed Newton iterate, and the OSDI PSP devices start from it, so once one attempt diverges to NaN every retry fails and the run ends (doc/failures.rst). The testbed's time-step grid keeps the attempts across the latches' regeneration short; a regeneration outside the grid's windows could still end a run. The earlier numerical options stay beside the grid (1 Tohm and 0.1 fF from every node to ground, gmin of 1e-11 S, a 2 ns step limit), because removing each needs a whole CI run to show it harmless.
- The aperture term of the redundancy budget is an estimate from a clock testbench that is not committed, the amplifier offset is the worst of five mismatch samples rather than a 3 sigma figure, and comparator noise is not measured (doc/redundancy.rst).
- Copies made with m share one mismatch draw, which overstates the mismatch of current mirrors and binary trim units; the matched pairs are separate instances.

## Not built yet

Everything listed in signoff/pending: the Python error-and-noise model and its rows (sndr, sndr_mismatch, sfdr_stretch, model_match), the digital correction logic, its testbench and its OpenROAD flow (logic and flow rows), the planted faults in the model and the logic, and the datasheet.
