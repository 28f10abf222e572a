Design failures
===============

Each failure met while the first circuit was built, with its cause and fix. Figures come from schematic simulations at tt unless a corner is named.

Amplifier gain of 70 dB
   The first OTA reached only 70 dB. sg13_lv NMOS have an Early voltage of only 1.5 to 3.4 V at 0.26 V drain-source voltage, whatever their length, because of the halo implants. The folded-branch sinks were lengthened to 4 um, an NMOS cascode of 1 um was added with its own bias, and the output PMOS was widened at L = 0.35 um. The gain is now 82 dB at tt and 78 dB at ss_hot (ota testbench).

First-stage common mode 55 mV off
   The common-mode amplifier of the folded stage had its sense drains at vdd and its reference drain at a diode voltage, so the two halves ran at different drain voltages. A matching diode load on the sense side leaves 6 mV.

Hold resistors of 1 Tohm in the loop testbench
   The loop testbench holds capacitor-only nodes at their transient values. Through 1 Tohm, gate current of 15 to 30 pA moved the summing nodes by volts and the CMFB control node by enough to shift the output common mode by tens of mV. The holds are 10 Mohm, which puts every hold pole under 100 kHz, far below both crossovers.

Comparator hysteresis
   Without reset devices on the input-pair drains, the StrongARM kept 3 to 4 mV of offset that followed the previous decision. Reset PMOS on those nodes remove it.

Comparator offset set by the latch
   With 1 um / 0.13 um latch devices the latch alone gave 11 mV sigma, because the input pair gave a gain of only 1.2 before it. Latch devices of 3 um / 0.26 um and inputs of 6 um / 0.5 um give 5 to 6 mV sigma (20 fixed-seed samples at tt).

Comparator kickback of 19 mV
   The input pair's channel charge arrived through the 50 ohm source within 100 ps and moved the thresholds by about 19 mV. A weak tail device slows the edge and each ladder tap has 1.5 pF, which leaves about 2 mV.

Clock delay node kicked by its load
   A weak long-channel inverter drove the comparator clock directly, and the clock edges kicked its output beyond the rails. It now drives a small buffer, which sets the comparator clock's delayed edge at about 4 ns.

Bottom plate below ground in the input switch
   At turn-on the bootstrap capacitor reached the switch gate before the bottom plate was tied to the input, and the plate fell to -0.22 V. The device between the capacitor and the gate was widened and the plate pull-down is released by p1d; the dip is now -0.07 V.

Input kick at switch turn-off
   The bottom-plate pull-down of the bootstrapped switch fired while the gate was still high and kicked the 50 ohm input by 44 mV. A slow local inverter now delays the pull-down, which leaves 12 mV. The kick arrives while the comparators decide and is left to the redundancy.

Residue read through a top-plate-sampled load
   The first testbench sampled the residue on a plain switch and capacitor. That switch's charge injection depends on the output level and read 3 mV of differential error into every residue. The next stage is now bottom-plate sampled: its top plates open on the ph2 edge and its small input switches about 0.4 ns later, before ph2d opens this stage's loop. The held residue then agrees with the output at the end of ph2 within 0.1 mV.

Common mode after wake-up
   The CMFB's initialisation gates were too weak to pull the outputs to vcm against the amplifier in the first ph1, so the sensing capacitors stored an error of up to 0.3 V that the refresh removed over five periods. The gates were widened from 1 and 2 um to 8 and 16 um; with the two OTA changes below, the first residue after every release in the wake testbench has the same common mode as the steady ones at every corner.

Simulation cost
   The plan rested on 7.5 s of CPU for one conversion. With the time step held to 0.1 ns and reltol = 1e-4 one conversion cost 52 s. With a 5 ns maximum step, ngspice's default reltol and the gear method, residues agree with a 0.3 ns run within 5 uV and a conversion costs about 9 s at tt; the testbenches now use a 2 ns maximum step (see below), which costs about 15% more.

Operating point in power-down
   The testbenches start asleep, where some nodes float; at -40 C and with mismatch the operating point failed in gmin and source stepping. rshunt = 1e12 (1 Tohm from every node to ground) lets it converge and adds about 1 pA per node.

Reference pins in the input source
   Test points follow the pin Vref through a behavioural source. Tied to the stage's pins, even through a low-pass, it stopped runs with a time step too small on vrefp at ph2 edges, where six DAC switches close onto the pin. The testbench now takes the pin Vref from a replica ladder on its own 25 ohm sources, which carries the same DC drop, and the error formula still reads Vref at the stage's pins at the end of ph2.

Trim stimulus ramped across conversions
   The first trim deck gave each forced decision and trim code as single piecewise-linear points, so each level ramped over a whole period and the gain at code 31 read 1.46. Every level now changes within 2 ns at the start of its conversion, and a test checks the shape.

Time step collapse on the reference pin
   Runs stopped now and then with a time step too small on the vrefp pin, at a ph2 edge or as the comparators fired: at tt with 1.14 V and -40 C, at ff_cold, and in one of five mismatch samples. The ladder's 320 um PMOS switch moved from its own well at vrefp to a well at vdd (a few ohms more through body effect), each reference pin got 2 pF of cap_cmim inside the ladder cell, which also steadies the DAC reference at every ph2 edge, and the testbenches limit the time step to 2 ns and raise gmin to 1e-11 S, which adds at most a few pA to any node. Every failing case seen then runs through. ngspice's cshunt option cured them too, but even 0.1 fF on every node moved the residue read on the next stage's floating sampling capacitors by 0.05 to 0.2%, so it is not used.

First residue after a release 1 ns before a ph1 edge
   With the outputs shorted in ph1, the first stage had no feedback and saturated on its own offset, so one output PMOS pushed the common mode up. After a release just before a ph1 edge the init phase stored that error in the sensing capacitors, and the first residue came with its common mode 0.1 V high and up to 0.9 mV of error (ss_hot). The OTA now joins its first-stage outputs in ph1 with a small transmission gate; the first residue's common mode is within 10 mV of vcm.

First residue after a release during ph1
   A release 5.5 ns before a ph2 edge starts the clocks only 108 ns later. The OTA's sink bias line carries the gates of 18 long devices, about 4 pF, and its reference branch charged it with 5 uA, so it took some 400 ns to settle and the first residue was 1.2 mV off at ss_cold. The reference branch is now twelve units (60 uA at the same current density).

First residue after a release during ph1, the cause
   The twelve-unit bias branch did not remove the 0.54 mV error at ss_cold. Comparing the first and a steady conversion node by node showed every bias line, the summing nodes and the stage's output within 0.2 mV of their steady values at the end of ph2; the error arose on the next stage's sampling capacitors. Between the release and the start of the clocks the amplifier wakes with its loop open and its outputs swing apart, and the next stage samples that on the ph2 before the first conversion, 0.76 V differential at ss_cold. Its small sampling switches then had to recover a step of 1.06 V in the first ph2 and were still 2.2 mV short at its end. Scaling the next stage's top-plate switches from 0.3 to 2 um removed the error but made the read itself depend on the bottom-plate switches' charge injection (0.8 mV at full scale at tt), so that change was undone. The stage now holds its outputs at vcm from power-down until the init phase begins (cell clamp: a latch set by pd and cleared by init, and two transmission gates), so the next stage only ever samples vcm while the stage has no clocks. The testbed's next stage also holds its top plates at 0.35 V in ph1, its amplify phase, as its own summing node would. The first residue after that release is now 0.2 mV off at ss_cold with the schematic core and 0.03 mV with the extracted core and the clamp's pull-down on cmc (wake testbench).

Time step collapse at the comparator edge
   The remaining collapses (wake at ff_cold, and with the final circuit conv and wake at tt, settle at ss_cold and three thresholds runs) named vrefp, but that node is only the first in the netlist's order to fail ngspice's convergence test. Copies of the deck with zero-valued current sources placed ahead of the stage, which renumber the nodes, named instead the bootstrapped gate or the first comparator's tail, whichever came first, so every node failed at once. Every collapse came within about 1 ns of an edge of cmp, while the six comparators regenerate or reset, mostly at -40 C or with mismatch. On a mismatch sample that stops at 0.896 us, more Newton iterations (itl4 = 100) and grounding the resistors' thermal nodes fail at the same instant with the same step history, reltol = 1e-4 and ngspice's default gmin fail the operating point, and the trapezoidal method passes that case but stops at fs_cold. 1 aF of cshunt on every node cured that sample and conv at tt but not wake at tt, which stopped at the same instant as before; 0.1 fF (cshunt = 1e-16) cured every case tried. No single device could be named. The testbenches now add 0.1 fF from every node to ground, beside the earlier rshunt, gmin and step-limit options, which stay because removing each would need a whole CI run to show it harmless. Against 1 aF it moves the conv residues at tt by at most 0.15 mV at the output (0.04 mV input-referred) and the conv error from 0.031 to 0.039 mV.

Both DAC switches of a unit closed together
   The two latches of a driver set independently, so decisions that both set (both comparator outputs high, or both near the latch trip point) closed the vrefp and vrefn switches of one bottom plate together: the dacdrv testbench drew 461 uA from vrefp to vrefn through such a unit. The two switch gates are now a cross-coupled pair (each gate's pull-down waits for the other gate to be high), so at most one of them can be low; the same cases draw 17 pA.

Start-up that could not fail
   bias_start divided two readings of one transient, which read about 1 also for a bias that never started. The start testbench now compares each reading with a third bias cell whose operating point is steered into the conducting state, and the project's row bias_current holds the current itself. With the start-up injector's gate tied to vss (the planted fault) the release case reads 5 pA and a ratio of 7e-7 at ss_cold.

Power-down current through the output clamp
   With the outputs held at vcm in power-down, the CMFB control node cmc, which only capacitors hold there, stayed near its operating value, so the output stage's NMOS sinks drew current from the vcm pin: 21.6 uA at ff_cold and -40 C in the CI run (pd testbench). The clamp cell now also pulls cmc to ground while it holds the outputs, and the init phase sets cmc from the replica as before; the same case reads 0.042 uA, and 4.79 uA at 125 C.

Time step collapse, the cause
   The CI run after the clamp's change stopped thresholds at tt (at 695.998 ns) and in its mismatch sample 1 (at 3096.13 ns) with the same message, with the 0.1 fF shunt in place. Both instants lie 0.8 to 1.1 ns after ph1 falls, where the comparator clock rises and the latches regenerate, at the end of a time step that had grown to 0.44 ns over the quiet end of ph1. Every node voltage and device current read NaN after the failure (ngspice's show all). ngspice retries a rejected time point from its last Newton iterate, not from the last accepted solution: it cuts the step by eight and iterates again without restoring the solution vector (dctran.c in the public ngspice sources read here, not the build on this machine; their osdiload.c hands that vector to the OSDI devices as their previous solution). The built-in SPICE models start each retry from voltages predicted from their state vectors, but the OSDI devices (PSP103 and r3_cmc, neither of which limits its voltages) linearise at the previous iterate, so once one attempt diverges, every retry starts from NaN and the step falls to 2.5e-21 s. The node that ngspice names is only the first in its order. The cure keeps any step from spanning the onset of a regeneration: the testbed now places source corners every 0.2 ns in the windows after the clock edges where latches regenerate (0.2 to 0.8 ns after ph1 rises and after ph2 falls, and 95.2 to 96.6 ns and 97.6 to 99.8 ns into each period, after ph1 falls and ph2 rises), and at each corner ngspice restarts with a small first-order step. Both failing runs, and a third that stopped at 298.9 ns (1.4 ns after ph2 rose) with 1 fF of cshunt, run through with it, for 14% more time points. 1 fF of cshunt alone made that run fail earlier, so the shunt was never the cure; it stays at 0.1 fF with rshunt, gmin and the 2 ns step limit, because removing each one needs a whole CI run to show it harmless.

Trim procedure stopped by its own check
   In one of five mismatch samples the trim procedure chose code 20, whose measured gain lay 1.17 to 1.18 steps off the straight line through codes 0, 16 and 31, and the procedure stopped there, although that code's gain error was 0.057% (0.031% after the clamp's change above). The binary trim units are drawn with m, so each bit shares one mismatch draw, which overstates its error. The procedure now measures the predicted code and walks towards the ideal gain, one code at a time and at most four codes, until two measured neighbours bracket it, and keeps the better of the two; it stops only if no code within four brackets the gain. Unit tests plant a bit that moves its codes by 1.2 steps and a trim that sticks.

Loop gain read where the hold resistors act
   The first model took the amplify loop's gain at 100 kHz from the frozen amplify state, as the loop testbench reads it, and got 249 at tt. That is the dominant pole's slope, not the static gain: below 100 kHz the 10 Mohm resistors that hold the capacitor-only nodes close the summing nodes to fixed voltages and cut the loop. With 1/249 as its static gain error the model trimmed to code 7, where the transistors trim to 19. In the model's amplifier testbench the holds are now 10 Mohm at dc and open in ac and noise analysis (ngspice's ac resistance), so the summing nodes float as they do in the circuit, and the loop gain is read at 100 Hz: 1906 at tt, 2494 at ss_cold. The model then trims to code 15. The four codes left to 19 were not the transistors' but the testbenches' read-out, which added 0.15% of gain after the next stage had let go of the residue ("Residue read after the next stage let go of it" below); with the residue read as the next stage holds it, the trim bench also keeps code 15 at tt.

Output noise through the closed holds
   With the same holds closed in the noise analysis, the amplifier's flicker noise saw the open-loop gain below the hold poles, and the output noise read 6.5e-7 V2 at tt. With the holds open it reads 4.6e-7 V2 (0.17 mV rms input-referred, 0.19 mV with the sampling noise). The noise analysis also stops without a message when its output node is missing from the save list or its input source has no ac value; the testbench clears the save list and uses the loop probe as the input.

Frozen amplify state under mismatch
   Each frozen copy in the model's amplifier testbench draws its own mismatch, so the summing nodes held at the transient's values missed its offset by millivolts and drove its output to the rail in one mismatch sample (loop gain 132, 84 degrees). A servo that found the correction in a first operating point and was then cut left the open-loop second operating point 1.2 mV off the residue in another sample, because an amplifier without feedback turns the solver's microvolt tolerance into millivolts; alterparam also rounds a correction to six digits, which moved the output by 0.3 V at ff_cold. In a third sample the operating point failed altogether: the held CMFB control node put that copy's output common mode far off. The testbench now holds the summing nodes and the CMFB control node through two servos (differential output to the transient's residue, common mode to the transient's) that act at dc only, behind 1 Gohm and 1 F, and stay in place for the ac and noise runs. The five mismatch samples at tt then agree with the transient's residue within 0.1 mV, with loop gains of 1797 to 1934. The loop testbench has the same weakness and runs no mismatch samples.

Comparator kickback in the offset testbench
   The model's comparator testbench first clocked its six comparators every 3 ns on slow input ramps. Their kickback moves the ladder taps by up to 17 mV, which had not died away by the next decision, so the thresholds came out 1 to 3 mV outward instead of 7 to 8 mV inward. The clock is now high for 3 ns of every 40 ns, as the taps recover in the stage; periods of 20 to 60 ns moved a threshold by 0.5 mV at most. The slow ramps have since given way to a bisection in nine clocks (doc/run_time.rst). The testbench needs reltol of 1e-4: with the default, one run at tt lost the clock and decided low throughout, which its own checks caught.

A port named force
   The digital side's thermometer output to the stage's force[5:0] pins cannot be named force, which is a keyword of Verilog and SystemVerilog. The port is forced.

Time step collapse after a resumed run
   For a while the conv testbench stopped ngspice after each record with stop and resume, so that each conversion could be printed as it was measured. With the schematic core at ss_cold that run stopped with a time step too small at 1001.25 ns, 4.25 ns after it resumed from the stop at 997 ns and 1.25 ns after ph1 rose; the same deck without the stops ran through all 18 points. The extracted core ran through in both CI runs with the stops, but a resumed run no longer follows the time steps that the testbed's grid was made for, so conv runs one transient again, and make sim converts the first test point alone (about 50 s) instead.

Residue read after the next stage let go of it
   Until Release 0.4 every testbench read loadp - topp - loadn + topn 3.5 ns after ph2 fell, after the next stage's input switches had opened as well as its top plates. Both plates of each load capacitor then float, and the input switches' charge moves them by up to 0.4 V, so the difference moved by about 0.3 mV for 0.2 V of residue, a gain of +0.15% that the stage does not have. The trim procedure trimmed it away: at tt it kept code 19, where the stage's own output gave -0.150%. The testbenches now read the plate difference once the next stage's top plates have opened (its top-plate gate below 0.5 V) and before its input switches open 0.3 ns later, which is the charge that the next stage holds. At tt that reading stays within 3 uV while the top plates open, and conv and offset hold it within 10 uV of outp - outn taken as ph2 falls. Read at the same instant as the plates, outp - outn differs by 50 to 90 uV, because the next stage's own top-plate switches kick this stage's output as they open; the held charge does not follow that kick. With the new reading the trim procedure keeps code 15 at tt (gain error 0.002%), where the model also trims.

Outputs pulled from vcm between the release and init
   The clamp held the outputs through two small transmission gates and pulled cmc to ground, but the amplifier woke at the release, 108 to 304 ns before the init phase. Without clocks its first-stage outputs fell from vdd, and the output PMOS (36 um / 0.35 um), facing sinks that cmc kept off, overpowered the clamp. As ph2 fell before init, where the next stage samples, the output common mode stood 438 mV above vcm at ss_cold and 469 mV at ff_cold, and the differential reached 506 and 606 mV (the wake testbench of e1208fb on the circuit of ee01f56, extracted core). The clamp's latch, set by pd and cleared by init, now drives the core's power-down pins in place of pd, so the amplifier and the CMFB replica stay powered down, with the first-stage outputs at vdd, until the init phase starts, and come up within it. On e1208fb the same readings are at most 2.07 mV and 1.14 mV at ss_cold, 4.09 mV and 0.07 mV at ss_hot, and under 0.07 mV at tt and ff_cold, against the 20 mV of the project's rows wake_hold_common and wake_hold_differential. The first residue after a release is 0.038 mV off at ss_cold, where it was 0.026 mV, and the power-down current at ff_cold and ss_hot, at -40 and 125 C, is unchanged within 0.5 nA (pd testbench). Between the sampling instants the next stage's comparators kick the clamped outputs at every ph1 edge, by 164 to 235 mV in common mode and at most 14 mV differentially, before and after the change alike. The kicks die away within the phase, so the testbench prints their peaks without judging them.

Time step collapse on clamped outputs
   With the wake testbench shortened to three residues a window, its run at ss_cold stopped with a time step too small 1.2 ns after a ph1 edge while the stage slept. Asleep, both outputs sit at vcm, so the next stage's comparators, which fire on every ph1 edge, start from equal inputs and regenerate later than the testbed's grid then covered (0.2 to 0.8 ns after the edge). The grid now also places source corners from 1.0 to 2.4 ns after each ph1 edge, and the same run went through.


Two-pole settling in the model
   The first model settled the residue as a two-pole loop fitted to the frozen amplify state's crossover and phase margin. With the amplify phase cut to 40 ns it gave 0.011 mV where the extracted transistors gave 0.509 mV at tt, and 0.229 against 18.69 mV at ss_cold, and model_match passed only because both are near zero at 95 ns. Crossover and phase margin do not show the slow part of the residue's settling, which at ss_cold is the next stage's load following the output through its sampling switches: 30 ns into ph2 of a conversion from +0.456 V to -0.456 V (settle testbench with a 55 ns amplify phase) the output was within 3 mV of its final value while the load was still 190 mV away, and the load starts from the previous residue rather than from zero. The model now takes its settling from the transistors' own small-step responses in the frozen amplify state, one on a DAC unit's plates and one in series with the next stage's input, and keeps the slewing in front. The agree bench compares model and transistors at a 50 ns amplify phase too (model_match_short). That row holds at tt and ff_cold and still fails at ss_hot and ss_cold, where the switches let go of a large residue at a rate that depends on its swing: fitted to each conversion of the settle testbench at ss_cold, the load's decay at 50 ns ranged over a factor of two.

Comparator kickback through a 200 ohm source
   The testbenches drove the input through 50 ohm, stiffer than most drivers at the instant the comparators fire. With 200 ohm per input, the largest source impedance that the datasheet names, the thresholds testbench at ff_cold (commit ee01f56 with the testbed at 200 ohm) put the thresholds at +-Vref/8 10 to 20 mV outward, those at +-3Vref/8 20 to 30 mV, and those at +-5Vref/8 more than 30 mV, outside its bisection range. A block testbench with the ladder and six comparators on one 200 ohm source (subadc_kickback_tb) showed the cause. As the tail falls, every input device forms its channel, and a device whose gate sits at the higher input (0.756 V at +5Vref/8) draws far more gate charge than its partner at 0.444 V. The six comparators together pulled the two input pins 27 mV apart at ff_cold (20 mV at tt) within 0.5 ns of the clock edge, before any of them had decided, and in proportion to the input, hence the ratio 1:3:5 over the three pairs of thresholds. The ladder taps take the same charge into 1.5 pF. Each comparator now holds inp, inn and its two taps on its own 50 fF behind transmission gates that open as its clock rises, so that charge comes from the held capacitors, and at a threshold alike on all four gates. Neutralisation was not used because it cancels only the drain coupling, and a preamplifier would draw static current. In the block testbench the pins now move by 3.3 mV at ff_cold, and the outer threshold lies 1.8 mV inward instead of beyond the 32 mV search range outward, 1.1 mV of it from the ladder. The thresholds testbench at 200 ohm reads every threshold within its 10 mV bracket at every corner. The comparators now decide on the input 0.3 to 0.6 ns before the clock edge rather than 0.2 ns after it, because the held input lags the pin (doc/redundancy.rst).

Time step collapse at the start of a trim run
   In the clean-clone CI run on commit d271700 the trim procedure's drift run at tt, 1.26 V and -40 C stopped with a time step too small 1.1 ns into the run, at the first ph1 edge while the stage slept, inside the testbed's grid window; the row gain_error at tt then had no value. The same deck ran through without the grid's new window after ph1 (1.0 to 2.4 ns), with gmin of 1e-10 S or with reltol of 1e-4, and the three agreed within 3 uV on every residue; a 0.5 ns or 1.9 ns step limit stopped at the same instant. The trim procedure runs its own decks, so it now runs a deck that stopped that way once more with reltol of 1e-4, the kit's known cure for this stop, and says so in its log; a second stop fails the procedure. The testbenches that signoff runs itself have no such retry.

Time step collapse in the model's amplifier deck
   In the same CI run the model bench of the planted dac unit fault stopped with a time step too small 0.4 ns into the amplifier deck's step response at tt, so the fault gave no value there and was not caught. The model's and agree bench's block simulations now run a deck that stopped that way once more with reltol of 1e-4, as the trim procedure does; on a copy with the fault applied the retry ran through and read 46.5 dB of SNDR at tt. Decks that run through are unchanged.

Held-input gates too wide for the next stage
   The first resize of the comparators' held-input gates for the slow cold corner (NMOS 2 um, PMOS 4 um, 0.3 um long) followed the pins within 2.6 mV in the block, but in the stage it read 8.4 mV (ss_hot) and 8.1 mV (ss_cold) against the MDAC's sample, close to the 10 mV row, and the reading row at tt rose from 10 to 22.9 uV. The MDAC samples 0.4 to 1 ns before p1a falls, so a faster gate gains nothing once it leads that instant, and the next stage's six comparators load the outputs through the same gates. Gates of 1 um and 2 um read 5.0 and 5.5 mV in the stage, and the reading row 18.7 uV (doc/redundancy.rst). With 35 fF holding capacitors in place of 50 fF the reading row still read 16.7 uV, so the row stays on the pending list after these three attempts: the lag is the next stage's own sampling switches behind the output as ph2 falls, which is what the next stage holds.

Charge tolerance on the thresholds testbench
   A charge tolerance of 0.1 pC took 43% off the thresholds testbench with the Release 0.4 comparator and unchanged brackets, but with 2 um / 4 um hold gates it put the thresholds at ss_cold 10 to 30 mV outward and one beyond its search, while the default tolerance held all within 10 mV. 0.1 pC is more than the charge on a 50 fF holding capacitor, so the integration error on the held inputs went unchecked. The thresholds and tracking testbenches keep the default; only the trim procedure, which reads 0.5 pF loads and reruns a deck that stops, uses it.

Transient options in the settle testbench
   klu, trtol of 14 and a 5 ns step limit moved the agree bench's model_match at ss_cold from 0.0962 to 0.1192 mV, over its 0.1 mV limit: the transistors' residues at the nominal amplify phase moved by 15 to 28 uV input-referred, while the model moved by 3 uV. The settle testbench, which the agree bench runs, keeps the options of Release 0.4.

klu and the operating point
   With klu the clean-clone CI run on 5265a36 lost eight runs at their operating point: two offset samples, one thresholds sample, three trim samples, ff_cold's trim drift run at 1.26 V and -40 C and the model's sample 5 stopped with a singular matrix on an internal node of a poly resistor, and "Transient op failed". klu does not pivot as the default solver does. The same decks converge without it (dynamic gmin stepping), so no deck uses klu, which had saved about 5% of a run.

Time step collapse in the wake testbench under looser options
   In the same run the wake testbench, with a 0.1 pC charge tolerance, trtol of 14 and a 5 ns step limit, stopped with a time step too small at ss_hot (2.700 us) and ff_cold (2.696 us), at the edges 96 to 100 ns into a period where the latches regenerate. Larger steps across those edges are what the testbed's grid guards against (Time step collapse, the cause). The wake testbench keeps the options of Release 0.4.
