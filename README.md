# lonmdac

lonmdac is a hard macro for IHP SG13G2: the 2.5-bit first stage of a 10-bit, 5 MS/s pipelined ADC, built from sg13_lv devices for 1.14 to 1.26 V and -40 to 125 C. Each 200 ns conversion samples a 1.0 Vpp differential input on a bottom-plate-sampled flip-around MDAC in ph1, resolves one of seven levels with six StrongARM comparators at the end of ph1, and amplifies the residue by four in ph2, ready for the next stage at the falling edge of ph2. Redundancy of Vref/8 absorbs comparator offset, so only the MDAC needs 10-bit accuracy. A 5-bit capacitor array on the feedback capacitor trims the interstage gain in production. The stage sleeps between bursts, and its first conversion after wake-up is valid.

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
| inp, inn | in | input, 1.0 Vpp differential about 0.6 V, from at most 200 ohm each |
| outp, outn | out | residue, valid at the falling edge of ph2; drives the next stage: 0.5 pF per side, sampled through transmission gates of NMOS 1 um / 0.3 um and PMOS 2 um / 0.3 um, and six comparators; held at vcm from power-down until the first ph1 after the release |
| vrefp, vrefn, vcm | in | references of 0.85, 0.35 and 0.6 V from 25 ohm; Vref is vrefp - vrefn at the pins |
| ph1, ph2 | in | two-phase non-overlapping clock, 5 MHz, 95 ns high, 2.5 ns apart |
| pd | in | power-down, active high; the release is taken at a ph2 rising edge and the clocks restart at the next ph1 rising edge |
| trim[4:0] | in | feedback trim code (pins trim0 to trim4), 16 nominal |
| test, force[5:0] | in | with test high, force[5:0] (thermometer) replaces the comparator decisions |
| d[5:0] | out | decisions (thermometer, pins d0 to d5), valid from 5 ns after ph2 rises to the end of ph2 |

The code is D = (number of ones in d) - 3 and the residue is R = 4 Vin - D Vref.

## Design

The MDAC samples on 125 fF cap_cmim units, eight per side: two form Cf and six are DAC units, one per comparator, so the gain is (Cf + 6 Cu)/Cf = 4. The top plates sit at vrefn (0.35 V), so the top-plate switches are plain NMOS; the bottom plates are driven by a bootstrapped NMOS switch with one boosted gate for the seven plates of each side. In ph2 each DAC unit goes to vrefp or vrefn through a PMOS or NMOS switch that closes only once its comparator's decision is latched; the two switch gates of a unit are cross-coupled, so a unit can never connect both references. Cf flips around to the output through a transmission gate. The Cf, DAC and CMFB switches open on ph2d, about 1.5 ns after ph2 falls, so the next stage has sampled before this stage opens its loop.

The OTA is a PMOS-input folded cascode with a common-source PMOS second stage and Miller compensation with an rppd nulling resistor. Its first-stage common mode has a local loop, and in ph1, while the outputs are shorted, a small transmission gate joins the first-stage outputs so that the stage cannot saturate on its own offset; the output common mode is set by a switched-capacitor CMFB refreshed in ph1 from vcm and a replica of the output sink. In the first ph1 after a release from power-down the CMFB's init phase resets the outputs to vcm and the control plates to the replica. From power-down until that init phase a small clamp holds both outputs at vcm, so the next stage never samples an amplifier that has no clocks. The clamp's latch, set by pd and cleared by init, also powers down the amplifier and the CMFB replica and pulls cmc to ground over that time, so the output stage stays off until the init phase, in which both come up.

The trim array adds or subtracts feedback capacitance in binary steps. Each output drives a 20 fF / 600 fF capacitive divider, and each trim unit's far plate sits on the same-side divider (adds feedback) or the opposite one (subtracts), selected statically by its code bit. Code 16 is nominal.

The sub-ADC is an rppd ladder of sixteen 375 ohm units between the reference pins, with series switches that open in power-down, 1.5 pF on each tap and 2 pF on each reference pin, six StrongARM comparators with two input pairs each, and six latch-and-driver cells with the test multiplexer. Each comparator decides on its own held inputs: inp, inn and both taps sit on 50 fF behind transmission gates that open as its clock rises, so that neither its input pair's charge nor its decision reaches the shared input through the source impedance. The gates are 0.3 um long (1 um NMOS, 2 um PMOS), whose lower threshold lets them follow a moving input at mid-rail at ss_cold with a time constant of about 0.8 ns. The comparators fire on cmp, which rises with p1a at the sampling instant; the bottom-plate switches open on p1d only after every decision is made (1.4 to 2.7 ns later), and p2 waits for p1d, so the bottom plates' turn-off kick never reaches a decision (doc/redundancy.rst). The bootstrapped switch splits its gate discharge across a gate-drain-tied device and two devices with their gates at vdd, so no device sees more than the swing on its own pins. A beta-multiplier biases the OTA and the CMFB replica with 10 uA each. The clock generator makes the gated and delayed phases from ph1 and ph2, samples a power-down release on a ph2 rising edge and starts the clocks at the next ph1 rising edge.

| Cell | Contents | Devices |
|---|---|---|
| ota | folded-cascode two-stage OTA, first-stage common-mode loop, ph1 balance switch, power-down | 39 MOS, 2 cap_cmim, 2 rppd |
| cmfb | switched-capacitor CMFB, replica, init switches | 20 MOS, 4 cap_cmim |
| caparray | 16 unit capacitors, top-plate, Cf and output reset switches | 8 MOS, 16 cap_cmim |
| trimarray | 5-bit trim per side, output dividers, code complements | 54 MOS, 14 cap_cmim |
| bootsw | bootstrapped bottom-plate switch, seven outputs, protected discharge | 28 MOS, 5 cap_cmim |
| strongarm | StrongARM comparator, two input pairs, each input held on its own capacitor | 27 MOS, 4 cap_cmim |
| dacdrv | SR latch, test multiplexer, cross-coupled switch gates, four DAC switches | 54 MOS |
| ladder | 16-unit rppd ladder, power-down switches, tap and pin decoupling | 2 MOS, 16 rppd, 8 cap_cmim |
| bias | beta multiplier with start-up and power-down | 13 MOS, 1 rppd |
| clkgen | clock gating, phase delays, comparator clock, init | 92 MOS |
| clamp | output hold and amplifier power-down from power-down to the init phase, CMFB control pull-down | 13 MOS |

The leaf cells are xschem schematics with symbols in cells/. The MDAC core is cells/core.sch, which joins ota, cmfb, caparray and trimarray with wires, and its layout is drawn by layout/core.tcl (Magic, the kit's device generators): the sixteen unit capacitors as a common-centroid checkerboard with a dummy ring, the input pair and the second-stage pair interdigitated with dummies, each summing node between ground shields, and guard rings on every device. The core is 189.7 um by 514.8 um (97,706 um2; doc/core_layout.png). The stage is hand-written SPICE in stage/lonmdac.spice with estimated wire loads on the nets between the cells that are not drawn. The stage has 783 MOS devices. The older leaf schematics place every device with net labels on a grid; core and clamp are drawn with wires.

## Use

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), xschem, Magic, KLayout's Python module, Icarus Verilog, yosys, the OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow), Python 3 with pytest and numpy, and `signoff`, the sign-off command installed on the build machines, which judges every bench against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

```
make sim      # netlists the cells, draws the core, then converts the first test point at the typical corner
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make sim` runs the conv testbench at tt through `signoff sim` with its first test point alone (+0.98 Vref, about 1.6 minutes) and prints the sampled input, the code, the residue, the pin Vref and the input-referred error after signoff's summary; `make sim POINTS=18` converts all 18 test points (about 6 CPU-minutes). `make check` is what CI runs (.ci/run installs what it needs first): it netlists the cells, draws the core (`make layout`, about 5 s), runs the unit tests and then `signoff run` on signoff/lonmdac.toml (the stage with the core extracted, the model, the logic and its flow) and signoff/core.toml (the core's DRC, LVS, extraction, its own row and the layout fault). Outside CI, `make blocks` runs the block testbenches in benches/cells at tt, `make -k -j8 crossed` runs the stage testbenches at the crossed corners of benches/crossed/crossed.toml, `make -k -j8 sweeps` records the wake-up time against the release phase, the 100 us supply ramp, settling against phase margin and the next stage's sampling skew, `make model-sweeps` runs the model's linearity over every code, a 65536-point spectrum and SNDR against input frequency on the parameters of a finished run, `make plots tables` redraws the datasheet's plots and results table from a finished run (matplotlib needed), and `make picture` redraws doc/core_layout.png from the layout.

| Path | Contents |
|---|---|
| cells/ | leaf cells and the core, xschem schematics and symbols |
| layout/ | the core's Magic script, the EXTBlock fix-up for its resistors and the picture script |
| stage/lonmdac.spice | the stage, instantiating the cells |
| benches/ | testbenches of the stage (conv, settle, loop, wake, start, power, pd, offset, stress, thresholds, tracking), of the core (core) and the shared testbed |
| benches/cells/ | block testbenches and the switch sweep |
| benches/crossed/, benches/sweeps/ | the crossed-corner configuration and the swept wake-up deck, outside CI |
| lonmdac/ | measurement code (measure.py, stress.py), the trim procedure (trim.py), the error model (model.py), its block simulations (blocks.py) and long runs (sweeps.py), the logic testbench's runner (logic.py) and vector writer (vectors.py), and the CPU-time sampler of .ci/run (cputime.py) |
| benches/model/, benches/logic/ | the model's amplifier and comparator testbenches, the logic testbench |
| rtl/, flow/ | the digital side in SystemVerilog, and the OpenROAD flow script with its constraints |
| signoff/ | configurations of the stage and the core, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, the model, the trim procedure, the block parsers, the logic runner and the results table; tests/cases holds their inputs and tests/faults the planted faults |
| doc/ | datasheet, results table and plots with their generators (results.py, plots.py), digital side, design review, design failures, redundancy budget, run time, switch sweep, crossed corners, release history |

Every testbench drives the inputs through 200 ohm each, the largest source impedance that the datasheet names, and the references through 25 ohm, buffers the clock pins through kit standard cells, and loads the residue with the next stage (one subcircuit, nextstage, in benches/testbed.spice): 0.5 pF of cap_cmim per side, bottom-plate sampled on ph2 with its top plates held at 0.35 V in ph1 as its own summing node would hold them, and six StrongARM comparators. The residue is read as the next stage holds it: the difference across its two load capacitors once its top plates have opened at the falling edge of ph2 and before its input switches open 0.3 ns later (after that both plates of each capacitor float and their difference is no longer the residue, doc/failures.rst). conv and offset print that reading against outp - outn as ph2 falls, and the project's reading rows hold the two within 10 uV. The testbenches start asleep and release pd at 90 ns, so the first conversion goes through the CMFB's init phase as in use. The testbed also places a source corner every 0.2 ns in the few nanoseconds after each clock edge where the latches regenerate, so that ngspice never takes one long time step across the start of a regeneration (doc/failures.rst, "Time step collapse, the cause"). Devices that must mismatch (unit capacitors, comparator input pairs, ladder units, the amplifier's input and output pairs) are separate instances; devices drawn with m > 1 (current mirrors, the binary trim units) share one mismatch draw, which overstates their mismatch.

The conv testbench converts 18 test points: plus and minus 0.98 Vref, 2 mV either side of each of the six thresholds (taken from the pin Vref), and four inputs within 40 mV of a threshold with the decision forced one level off through the test pins. The wake testbench runs 4.2 us. It starts asleep from the operating point and releases pd three times, 1 ns before a ph2 edge (taken one period later, the slowest wake-up), 5.5 ns before one and 1 ns before a ph1 edge, reads the three residues after each release against the window's last, and sleeps three periods between windows, where it reads the held outputs as ph2 falls. The thresholds testbench finds each threshold in the stage with three bisection tests (steps of 20 and 10 mV) and reports the far end of the 10 mV bracket. The tracking testbench drives a -1 dBFS sine at 2.489 MHz that crosses each threshold at its sampling instant, one conversion per threshold, and prints each comparator's held input, read as its gates open and referred through its held taps, against the MDAC's own sample, read from the residue as (R + D Vref) / 4 (the top plates open about 1 ns before p1a falls at the slow corners, so the bottom plates as p1a falls miss the sample by up to 7 mV; doc/redundancy.rst).

The trim procedure (lonmdac/trim.py, bench trim) forces decision 0 through the test pins and measures the residue step between two DC inputs (plus and minus 0.1 Vref; with the decision fixed, the DAC term cancels) at codes 0, 16 and 31. It checks that code 16 lies on the line through the other two (a reversed bit order puts it next to code 1), measures in one run the two codes either side of the line's crossing of a gain of four at 27 C and 1.2 V, walks on towards the ideal gain one code at a time (at most four) if a unit's mismatch has moved them off the line until two measured codes bracket it, and keeps the better of the two. It then measures the gain with that code at 1.14 and 1.26 V and -40 and 125 C.

The model bench (lonmdac/model.py with lonmdac/blocks.py) simulates, at its corner and seed, a full-scale conversion of the whole stage for the slew rate and the pin Vref, the frozen amplify state for the loop gain, crossover, phase margin, .noise and two small-step responses (a DAC unit's plate, and the next stage's load starting from the previous residue), the sampling units as drawn with the whole summing node's capacitance, and the ladder with six comparators, each finding its threshold by bisection, for their offsets. It trims the model with the production procedure and converts a coherent -1 dBFS sine of 4096 points near Nyquist through an ideal 8-bit back end. The agree bench runs the same amplifier testbench and the settle testbench, and compares the model's settling error with the extracted transistors' conversion by conversion, at the nominal 95 ns amplify phase (model_match) and at 50 ns (model_match_short), where the residues are still moving; the 50 ns run shares the settle testbench's 400 ns reference. The logic bench runs the digital side under Icarus against vectors that the model wrote (tests/cases/logic_vectors.txt), after a reset test that counts unknown outputs, and the flow bench runs the stock OpenROAD flow on it (doc/flow.rst). doc/datasheet.rst describes the model, the timing, power-down and the trim procedure for a production tester.

## Results

The table is the clean-clone CI run on commit c6cde76 (`bash .ci/run` with an empty HOME, which runs `make check`), with every stage testbench simulating the MDAC core as extracted from its layout and every other cell from its schematic, at tt (tt, 1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C), ss_cold (ss, 1.14 V, -40 C) and ff_cold (ff, 1.26 V, -40 C), resistors and capacitors at their matching corners, with the inputs driven through 200 ohm each. The sndr rows come from the error model with parameters simulated at that corner and seed, the model_match rows from the model against the extracted core, the logic rows from Icarus and the flow rows from the routed digital side. Figures are worst over the row's runs at each corner; the pd_current figure is its 125 C run. The table is generated by doc/results.py, and doc/datasheet.rst has the same figures with the model's parameters at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Mismatch | Source | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 0.49 mV | 0.1105 |  |  |  |  | extracted core | met |
| function | at most 0.49 mV | 0.1105 | 0.13275 | 0.10725 | 0.0995 |  | extracted core | met |
| settle_error | at most 0.49 mV | 0.0035 | 0.0185 | 0.0555 | 0.001 |  | extracted core | met |
| gain_error (27 C, 1.2 V) | at most 0.1 % | 0.0127 | 0.0004 |  | 0.0169 |  | extracted core | met |
| gain_error_mismatch (27 C, 1.2 V) | at most 0.1 % |  |  |  |  | 0.0199 (sample 5 of 5) | extracted core | met |
| gain_drift (27 C, 1.2 V) | at most 0.2 % | 0.0515 | 0.0825 |  | 0.0973 |  | extracted core | met |
| gain_drift_mismatch (27 C, 1.2 V) | at most 0.2 % |  |  |  |  | 0.053 (sample 5 of 5) | extracted core | met |
| ota_pm | at least 60 deg | 67.797 | 68.797 | 67.281 | 66.544 |  | extracted core | met |
| cm_loop_pm | at least 45 deg | 79.48 | 81.257 | 78.886 | 77.046 |  | extracted core | met |
| bias_start | 0.95 to 1.05 | 1 | 1 | 1 | 1 |  | schematic | met |
| wake_time | at most 1000 ns | 496 | 496 | 496 | 496 |  | extracted core | met |
| wake_time_stretch | at most 300 ns | 496 | 496 | 496 | 496 |  | extracted core | stretch, missed |
| active_power | at most 2.4 mW | 0.65273 |  |  |  |  | extracted core | met |
| pd_current | at most 10 uA | 1.5437 at 125 C | 0.46467 at 125 C | 0.46467 at 125 C | 4.805 at 125 C |  | extracted core | met |
| sndr | at least 57 dB | 59.224 | 58.954 | 59.591 | 59.432 |  | model | met |
| sndr_mismatch | at least 57 dB |  |  |  |  | 58.767 (sample 3 of 5) | model | met |
| sfdr_stretch | at least 70 dB | 82.09 | 81.896 | 84.62 | 82.934 |  | model | stretch, met |
| model_match | at most 0.1 mV | 0.00331 | 0.02286 | 0.09621 | 0.00089 |  | model and extracted core | met |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL | met |
| logic_unknowns | at most 0 | 0 |  |  |  |  | RTL | met |
| flow_violations | at most 0 | 0 |  |  |  |  | OpenROAD flow | met |
| flow_setup_slack | at least 0 ns | 158.41 |  |  |  |  | OpenROAD flow | met |
| flow_hold_slack | at least 0 ns | 0.107 |  |  |  |  | OpenROAD flow | met |
| model_match_short (project) | at most 1 | 1.0604 | 2.912 | 2.6513 | 0.2006 |  | model and extracted core | missed; pending: at a 50 ns amplify phase the linear model misses the extracted transistors by 1.01 (tt), 2.84 (ss_hot) and 2.76 (ss_cold) times its allowance and holds at ff_cold (0.20), after three recorded attempts (a DAC step alone; DAC and load steps; a third step on Cf's charge); the next stage's sampling switches let go of a large previous residue at a rate that depends on its swing, which a small step cannot hold |
| wake_residues (project) | at most 0.49 mV | 0.001 | 0.00275 | 0.04175 | 0.0025 |  | extracted core | met |
| reading (project) | at most 10 uV | 18.7 |  |  |  |  | extracted core | missed; pending: at tt the next stage now holds its residue 16.7 to 22.9 uV from outp - outn as ph2 falls, after three recorded attempts on the comparators' held-input gates that R5-1 asked for (2 um / 4 um gates 22.9 uV, 1 um / 2 um 18.7 uV, 1 um / 2 um with 35 fF holds 16.7 uV; conv at tt, signoff sim): the next stage's comparators hold their inputs through faster gates, so the outputs' settling tail is steeper as ph2 falls and the next stage's sampling switches lag it by more; the reading is what the next stage holds, and the residue rows include the lag |
| reading_zero (project) | at most 10 uV | 0.72264 | 1.3175 | 2.5249 | 1.1569 |  | extracted core | met |
| wake_hold_common (project) | at most 20 mV | 0.14438 | 6.7094 | 3.6987 | 0.019465 |  | extracted core | met |
| wake_hold_differential (project) | at most 20 mV | 0.002848 | 0.21475 | 2.5135 | 5.3e-05 |  | extracted core | met |
| bias_current (project) | 5 to 15 uA | 10.059 | 11.332 | 7.0014 | 9.8867 |  | schematic | met |
| threshold_shift (project) | at most 15 mV | 10.003 | 10.001 | 10.005 | 10.001 |  | extracted core | met |
| threshold_shift_mismatch (project) | at most 40 mV |  |  |  |  | 20.003 (sample 4 of 5) | extracted core | met |
| output_offset (project) | at most 6 mV | 0.0095325 | 0.015921 | 0.010572 | 0.0081243 |  | extracted core | met |
| output_offset_mismatch (project) | at most 6 mV |  |  |  |  | 2.353 (sample 2 of 5) | extracted core | met |
| switch_stress (project) | at most 1 | 1 | 1 | 1 | 1 |  | schematic | met |
| sndr_typical (project) | at least 57 dB | 59.224 |  |  |  |  | model | met |
| input_tracking (project) | at most 10 mV | 3.6523 | 5.0221 | 5.46 | 2.9624 |  | extracted core | met |

The run ended in SIGNOFF PASS for signoff/core.toml (DRC, LVS, extraction, core_settle_error and the layout fault) and SIGNOFF OPEN for signoff/lonmdac.toml: 33 of 35 specification items passed, and the two that failed are on the pending list. model_match_short misses at tt, ss_hot and ss_cold, as in Release 0.4, and the project's reading row misses at tt (18.7 uV against 10 uV, see Known weaknesses). The four planted faults of signoff/lonmdac.toml were caught: the start-up injector's gate on vss (tests/faults/bias_startup_gate.patch) fails bias_current and bias_start, the priority encoder in place of the ones count (tests/faults/bubble_correction.patch) fails the logic testbench, and dac unit 3 drawn 1 um short in schematic and layout (tests/faults/dac_unit_size.patch) takes the model's SNDR at tt below 57 dB (row sndr_typical); the missing via under the capacitors' top plates (tests/faults/layout_cap_top_via.patch) fails LVS of the core. The stretch row for wake-up within 300 ns is missed (496 ns, a release in the gap before a ph2 edge) and the SFDR stretch row is met; stretch rows gate nothing.

.ci/run itself exited 1 on that commit, after every check above had passed or stood on the pending list, because the CPU report that it prints after `make check` stopped on processes without a command line (kernel threads); the c6cde76 column of the run table below is that report on the run's own samples, with the 43 lines that had no command line named as unnamed. A second clean-clone run, on 09a5189 (the report fixed, the trim procedure taking a code that its first run already measured from that run instead of simulating it again, and documentation), ended with the same verdicts and the same four faults caught, and .ci/run exited 0; so did a third, on 727c80b (two fixes of the CPU report and documentation), and a fourth, on ed5fc0b (documentation), with the same figures as the second. Those figures equal the table above in every row but two, both of the trim change: gain_error at ss_hot reads 0.0002% (code 15 kept) and gain_error_mismatch 0.0209% (sample 5, code 16 kept, as before). The pending text of model_match_short in the table above is older than its figures; signoff/pending gives the figures.

The run on c6cde76 took 60.8 minutes on 8 cores and 406.5 CPU-minutes (user and system time of .ci/run's children, from the shell's `times`), against 74 minutes and 469 CPU-minutes for Release 0.4. The runs on 09a5189, 727c80b and ed5fc0b, with the same decks on a quiet machine of the same kind with 8 cores, took 22.2, 24.9 and 24.2 minutes and 155.5, 176.3 and 168.6 CPU-minutes, inside the 30 minutes and 180 CPU-minutes that CI aims at, 2 to 14% under the CPU aim; every bench took 2.0 to 3.3 times less CPU time there than on c6cde76, so the figure depends on the machine at least as much as on the decks, and it moved 13% between runs of the same decks on one machine. R3-7 stays on the pending list with these figures (doc/run_time.rst gives the cuts made and the ones that were tried and dropped). The CPU minutes of each bench are summed over its runs from the user and system time of every process, sampled from /proc once a second by lonmdac/cputime.py during the run:

| Bench | Runs | CPU minutes on c6cde76 | CPU minutes on 727c80b |
|---|---|---|---|
| thresholds | 4 corners and 5 mismatch samples | 70.9 | 27.8 |
| trim | 3 corners and 5 mismatch samples | 67.1 | 29.6 |
| agree | 4 corners | 50.8 | 21.6 |
| conv | 4 corners | 36.9 | 17.7 |
| wake | 4 corners | 35.5 | 15.4 |
| model | 4 corners and 5 mismatch samples | 35.2 | 17.3 |
| settle | 4 corners | 23.6 | 11.2 |
| loop | 4 corners | 19.8 | 9.0 |
| tracking | 4 corners | 14.8 | 5.2 |
| offset | 4 corners and 5 mismatch samples | 14.6 | 6.3 |
| core (signoff/core.toml) | 4 corners | 10.1 | 4.0 |
| pd | 4 corners at -40 and 125 C | 7.9 | 3.2 |
| power | tt | 4.5 | 1.8 |
| planted faults of signoff/lonmdac.toml | model at tt, start at 4 corners twice, logic | 4.5 | 1.5 |
| stress | 4 corners | 2.3 | 0.7 |
| flow | once | 2.0 | 0.6 |
| start, logic, build, unit tests, DRC, LVS and extraction |  | about 3 | about 1.0 |
| all processes sampled |  | 406.1 | 174.0 |

Since a810155 the sampler keeps the command line of an exiting process, so every run is counted with its bench; on 09a5189 five ngspice runs, 7.6 CPU-minutes in all, had lost it. Each stage run shares the machine with seven others in CI, and on the machine of the run on c6cde76 its CPU time was then 1.3 to 1.5 times that of the same run beside four others: conv at tt took 545 CPU-seconds in CI and 385 s in signoff sim (with klu, which saves about 5%), thresholds at ss_cold 485 and 307 s, tracking at ss_cold 214 and 163 s. A machine of 2 cores, which runs two at a time, would need less CPU time than the figures above, about 290 CPU-minutes by that ratio on the slower machine (an estimate, not a measurement). Earlier releases, their CI runs and the faults found in them are in doc/history.rst.

## Known weaknesses

- The first residue after a release is the least accurate of a wake-up: 0.042 mV input-referred at ss_cold (CI run on c6cde76), against the 0.49 mV of the project's wake_residues row, because the amplifier and the CMFB replica now come up in the init phase and the control node sits about 13 mV above its steady value at its end.
- The output common mode sits 12 to 14 mV above vcm at ss_hot and 10 to 25 mV below it at the other corners, 25 mV at ff_cold (offset testbench, second and third conversions, CI run on c6cde76), because the CMFB replica does not track the output stage exactly. At full-scale residue at ss_hot the outputs then reach about 0.84 V, which leaves about 0.3 V across the output PMOS at 1.14 V; conv passes at ±0.98 Vref there.
- The extracted core has less phase margin than its schematic (66.5 to 69.0 degrees in the CI run on c6cde76, with the next stage's held comparator inputs in the load, against about 81 degrees on the schematic core with Release 0.3's load) because the summing nodes and the compensation nodes carry 76 to 128 fF of wiring; every row still holds.
- The stress figure of the bootstrapped switch is taken against the larger of the supply and the swing that reaches the cell's own pins, because the kit's clock buffers and clkgen overshoot the rails by 2 to 4 percent; against the supply alone it reads 1.021 to 1.039. The boosted gate sits 1.87 to 2.00 V above the grounded substrate, which an NMOS bootstrapped switch without an isolated well cannot avoid; that figure is printed and not judged.
- The clock generator takes a release that falls in the 2.5 ns gap before a ph2 rising edge one period later, so the wake-up time depends on the release phase: 300.5 to 496.5 ns at tt (make sweeps). The 300 ns stretch row is missed by 0.5 ns at the best phase.
- ngspice retries a rejected time step from the failed Newton iterate, and the OSDI PSP devices start from it, so once one attempt diverges to NaN every retry fails and the run ends (doc/failures.rst). The testbed's time-step grid keeps the attempts across the latches' regeneration short, and now also covers 1.0 to 2.4 ns after each ph1 edge, where the next stage's comparators regenerate late on clamped outputs; a regeneration outside the grid's windows can still end a run: in the CI run on d271700 one trim drift run stopped inside the new window, and with looser transient options two wake runs stopped (doc/failures.rst). The trim procedure reruns such a deck with reltol of 1e-4; the decks that signoff runs have no retry. The earlier numerical options stay beside the grid (1 Tohm and 0.1 fF from every node to ground, gmin of 1e-11 S), and the decks whose figures or runs the faster options moved keep the 2 ns step limit (doc/run_time.rst).
- The comparators' held inputs move their sampling point 0.20 to 0.49 ns ahead of cmp (strongarm_aperture_tb), while the MDAC samples 0.4 to 1 ns before p1a falls, so on a -1 dBFS sine at 2.489 MHz the held input differs from the MDAC's sample by up to 5.5 mV at ss_cold (input_tracking). Their 3 sigma offset is 25.4 mV on 16 samples at tt; the amplifier offset is the worst of five mismatch samples rather than a 3 sigma figure, and comparator noise is an estimate from kT/C (doc/redundancy.rst).
- The next stage's comparators load the outputs through the same faster held-input gates, and the next stage's own sampling switches now hold the residue 18.7 uV from outp - outn as ph2 falls at tt, over the 10 uV of the project's reading row, which is on the pending list after three recorded attempts (doc/failures.rst). The residue rows include that lag and moved little (settle_error at tt 0.0035 mV against 0.0033 mV in Release 0.4).
- Copies made with m share one mismatch draw, which overstates the mismatch of current mirrors and binary trim units; the matched pairs are separate instances.
- SNDR is held by noise: the amplify phase's output noise (about 0.17 mV rms input-referred at tt) and the sampling noise (0.10 mV, on a summing node of 1.27 times the sampling units with its wiring, trim units and devices) leave the model about 2 dB above the 57 dB limit. Flicker noise below 1 kHz, the bin width of the 4096-point record, is left out of the estimate.
- The model's settling is linear, from small steps in the frozen amplify state, and misses the extracted transistors at a 50 ns amplify phase: 1.06 times its allowance at tt, 2.91 at ss_hot and 2.65 at ss_cold, while ff_cold holds (0.20; CI run on c6cde76). The next stage's sampling switches lag the output and start from the previous residue, and at the slow corners they let go of a large residue at a rate that depends on its swing, which a small step cannot hold; model_match_short is on the pending list. At 95 ns the model's load term reads more than the transistors at ss_cold, and model_match there is 0.096 mV against its 0.1 mV limit (CI run on c6cde76).
- The model's frozen amplifier and its comparator testbench draw their own mismatch at each seed, not the stage's; the sampling units are the stage's own. The model leaves out the amplifier's gain variation over the swing, the sampling switch's distortion and bandwidth, comparator noise and the amplifier's offset.
- CI took 60.8 minutes on 8 cores and 406.5 CPU-minutes in the clean-clone run on c6cde76, far over its 30-minute and 180 CPU-minute aims, and 22.2 to 24.9 minutes and 155.5 to 176.3 CPU-minutes with the same decks on a faster machine in the runs on 09a5189, 727c80b and ed5fc0b, 2 to 14% under the CPU aim; since the figure moves with the machine by more than its margin, R3-7 stays on the pending list. Three recorded rounds of cuts (transient options, shorter runs, cheaper model decks; doc/run_time.rst) took 13% off Release 0.4's 469 CPU-minutes; the comparators' resized held-input gates made every stage period about 10% dearer again, and klu, the charge tolerance and the faster options on conv, settle and wake had to go because they moved a row or stopped a run.
- The kit's slow standard-cell library is characterised at 1.08 V, below the 1.14 V supply minimum, so the flow's setup slack is pessimistic; its hold slack at the fast corner is 0.107 ns.

