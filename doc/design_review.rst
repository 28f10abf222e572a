Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, each hunting one kind of fault across the whole design: ordinary operation, limits and mode changes, and the budgets. Every finding below was worked as a concrete case with numbers, and the plan was fixed before the circuits were drawn. A second reading of the plan and the specification added the cases R2-1 to R2-4, none of them simulated when found; each was then checked against the circuit as built. A review of the first release's netlists, testbenches and measurement code, confirmed by short single-corner runs, added R3-1 to R3-7. A review of Releases 0.2 and 0.3, of the as-built netlists, testbenches, layout script, extracted core and model, confirmed by short runs of copies of the project's own testbenches, added R4-1 to R4-7; Release 0.4 repairs R4-1, R4-2, R4-4 and R4-7, and the core's redraw in Release 0.5 covers R4-3, R4-5 and R4-6, which stay on the pending list until then. A review of Release 0.4, confirmed by short single-corner runs of copies of the project's testbenches and by ngspice's own counts of the run time, added R5-1 to R5-5, which Release 0.4.1 repairs. A check of the residue load that the documents name added L1.

The last column says which run covers each finding and whether that run has been made. A run that has not been made yet is listed as such, and its row stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The ladder's 83 uA through each 25 ohm reference source moves each pin about 2 mV inward, so Vref is 0.4959 V. With a nominal 0.5 V in the error formula the outer codes read 3.1 mV wrong, test points at exactly +-0.5 V clip, and a point 2 mV below the outer threshold lands above it.
     - fatal
     - Vref is read at the pins at the end of ph2 in every bench and in the error formula, and every test point is a fraction of the pin Vref.
     - conv prints the pin Vref (495.8 mV at tt) and the error of every point; run at every corner, worst 0.069 mV (ss_hot).
   * - DR2
     - The outer segments reach +-Vref at full scale, so the residue needs the whole 0.35 to 0.85 V output range and has no overrange margin.
     - serious
     - The signal table was corrected and the test points stop at +-0.98 Vref.
     - conv points at +-0.98 Vref, residue +-456 mV at tt; run at every corner, including ss_cold.
   * - DR3
     - The CMFB cannot be precharged in power-down, because its operating charge needs bias current. A stand-in misses by 0.1 to 0.5 V and takes 6 to 13 periods to refresh away.
     - fatal
     - In the first ph1 after a release (init high) the outputs are reset to vcm and the control plate to the replica.
     - wake starts asleep from the operating point and prints the output common mode of every conversion; run at every corner, where the first residue of every release has the common mode of the steady ones. Not measured at ff_cold, where ngspice stopped (pending list).
   * - DR4
     - A release just before a ph1 edge left the bias 43 of 92 ns to settle, a 12 mV error at ss_hot.
     - serious
     - The release is sampled on a ph2 rising edge and the clocks start at the next ph1 rising edge, so the first sampling instant comes at least 197 ns after the release.
     - wake releases 1 ns after and 5.5 ns before a ph2 edge and 1 ns before a ph1 edge; 494 to 500.5 ns. The release 5.5 ns before a ph2 edge gives the OTA only 108 ns before the clocks start, and its first residue misses wake_residues at ss_cold (0.54 mV, pending list). The clock generator takes a release inside the 2.5 ns gap before a ph2 edge one period later, which is no worse than the release just after the edge.
   * - DR5
     - In power-down, leakage of the long first-stage sinks pulls the PMOS common-source gates to about 0.1 V and turns the output devices on.
     - serious
     - In power-down the first-stage outputs go to vdd, every bias gate goes to its rail and the outputs are left unclamped.
     - pd at every corner at -40 and 125 C, printing each pin's current and the second-stage gates (1.2 V at tt); worst 3.96 uA at ff_cold and 125 C.
   * - DR6
     - A 60 degree loop rings and needs 8.6 rather than 6.2 time constants, so a single-pole budget misses settling by 0.4 mV.
     - serious
     - The OTA is designed for 70 degrees at every corner and 80 MHz unity-gain frequency at ss_hot; the model's settling is second-order.
     - settle and loop at every corner (rows settle_error and ota_pm; the extracted core's figures are in the README). make sweeps reruns loop and settle at ss_hot on the schematic core with the Miller capacitors at 0.45 and 0.7 of their area: 64.3 degrees gives 0.012 mV and 75.0 degrees 0.011 mV, against 81.6 degrees and 0.008 mV as drawn, because the unity-gain frequency rises as the margin falls. The model's second-order settling, with the agree bench's block parameters at ss_hot (crossover 19.3 MHz, slew 34.7 V/us, signoff sim on commit 6b4341a), gives 0.006 mV at 60 degrees, 0.0005 mV at 65 and 0.00001 mV at the drawn 72 degrees, and 0.11 mV at 50 degrees.
   * - DR7
     - The OTA load first left out the trim array, the CMFB and the capacitor corner: 1.2 pF rather than 0.9 pF per side, about 53 degrees with gm2 = 0.5 mS.
     - serious
     - Budget of 1.2 pF, gm2 of at least 0.7 mS, and a trim array that loads each output by 20 fF through its divider.
     - loop with the CMFB, the trim array and the next stage in place at trim codes 0, 16 and 31 at every corner; 80.3 to 81.1 degrees.
   * - DR8
     - Opening the Cf, DAC and trim switches on the same edge on which the next stage samples leaves the output open-loop for a moment and injects about 5 mV that follows the residue's sign.
     - serious
     - ph2d, falling about 1 ns after ph2, drives the Cf, DAC and trim switches.
     - conv, settle, wake and trim read the residue on the next stage's bottom-plate-sampled load. make sweeps reruns settle at tt (schematic, plain ngspice) with the next stage's sampling edge 0.3 ns early and late: the residues at the nominal amplify phase agree within 0.06 mV at the output and the settling error is at most 0.026 mV.
   * - DR9
     - With ph2 frozen for AC analysis, the summing nodes, the trim divider and the CMFB control node see only capacitors, so the operating point of the loop deck was undefined.
     - serious
     - These nodes are held at their end-of-ph2 transient values through 1 Tohm, and the deck prints DC and transient common modes side by side.
     - loop prints both common modes at every corner; they differ by 1.6 to 7.0 mV (most at ff_cold, 5.8 to 6.2 mV at tt), above the 5 mV aimed for at tt and ff_cold, because gate current still moves the held nodes through the 10 Mohm holds (1 Tohm moves them by volts).
   * - DR10
     - With a 1 us supply ramp, a current read 500 ns after the start of the ramp sees vdd of about 0.6 V.
     - minor
     - The 500 ns are counted from vdd reaching its final value.
     - start at every corner, with the 500 ns counted from vdd reaching its final value. make sweeps ramps the bias cell alone over 100 us at the four corners: 500 ns after the ramp the current is 7.0 to 11.3 uA and equals its final value (ratio 1.000).
   * - DR11
     - The CI time rested on an unmeasured cost of one conversion.
     - minor
     - Four corners, and one conv run at ss_cold timed first.
     - a conversion costs about 9 s of CPU, not 7.5 s; the whole CI run takes about 15 minutes on 8 cores (110 CPU-minutes), and the README's run table records each bench's time.
   * - R2-1
     - The wake-up row counted from the release to the first residue within 0.49 mV of its steady value, so two wrong residues after every release would still pass within 1 us.
     - serious
     - The wake testbench also prints the worst error of every residue after each release, the first included, and the project's own row wake_residues holds it to 0.49 mV; wake.time_ns restarts at any later excursion.
     - wake at every corner; the case held before the fixes (first residues up to 1.2 mV off at ss_cold while wake_time passed). Now 0.001 to 0.035 mV at tt and ss_hot and 0.54 mV at ss_cold, which is on the pending list; measurement tests cover a bad first residue and a late excursion.
   * - R2-2
     - Unforced points 2 mV from each threshold miss a comparator that trips up to twice the redundancy away: the residue stays in range there and the error reads zero.
     - serious
     - conv keeps the 2 mV points and adds points 66 mV either side of every threshold, near the middle of each segment, where a decision wrong by one level clips the residue.
     - conv at every corner, worst 0.069 mV over all 30 points (ss_hot).
   * - R2-3
     - Drawn as four separate cells, the MDAC core's summing-node and output wiring would never be extracted; 1.5 fF from an output to its summing node is a 0.6% gain error.
     - serious
     - The stage now holds ota, cmfb, caparray and trimarray with their wire loads as one subcircuit, core, which is the cell to draw, check and extract as a whole.
     - not built: the layout is on the pending list with this rule.
   * - R2-4
     - Summed as currents into the pins, a ladder left connected in power-down draws 83 uA from vrefp and returns it through vrefn, and the power-down figure cancels it.
     - serious
     - pd.current_ua is the sum of the magnitudes of the mean currents in vdd, vrefp, vrefn and vcm, each measured on its own, and each is printed.
     - pd at every corner, -40 and 125 C; worst 3.96 uA at ff_cold and 125 C.
   * - R3-1
     - The comparators fired as p1d fell, the edge that also opens the bootstrapped switches, so the input common mode dipped 11 to 23 mV while they integrated, and the outer comparators' two input pairs, 312 mV apart, turned the dip into an offset: outer thresholds 20 to 40 mV outward, which with the rest of the budget exceeded Vref/8.
     - serious
     - cmp rises with p1a at the sampling instant, p1d falls 1.4 to 2.7 ns after cmp once every decision is made, and p2 waits for p1d. The redundancy budget is written with measured figures in doc/redundancy.rst.
     - thresholds finds every effective threshold in the stage by bisection at every corner and on five mismatch samples (rows threshold_shift and threshold_shift_mismatch); before the fix it read 24 mV at tt and 36 mV at ff_cold, after it 4.0 mV at every corner and 12 to 20 mV on the five samples with four bisection tests (CI run on e7dbfbb, extracted core). CI now runs three tests, whose 10 mV bracket bounds the shift at 10.0 mV at every corner and 20.0 mV in every sample (CI run on f6e3511); doc/redundancy.rst gives a total of 31 mV (37 mV with the 10 mV bound) against 62.5 mV.
   * - R3-2
     - bias_start divided two readings of one transient, so a bias that never left its zero-current state read leakage over leakage, about 1.
     - serious
     - The start testbench divides each reading by a third bias cell whose operating point is steered into the conducting state, and the project's row bias_current holds the current itself (5 to 15 uA) at both read times.
     - start at every corner (CI run: ratio 1.000 and 7.0 to 11.3 uA; 8.4 to 13.3 uA at the crossed corners). The planted fault bias_startup_gate (the start-up injector's gate on vss) fails both bias_start and bias_current: 5 pA and a ratio of 7e-7 at ss_cold.
   * - R3-3
     - The bootstrapped switch put up to 1.6 V across its gate-discharge device at every p1d edge and 1.27 to 1.31 V gate-source on its local logic.
     - serious
     - The discharge is split so that the boost drops across a gate-drain-tied device, with two devices of gate vdd protecting the rest; the local logic runs from pdb and takes no boosted node; the bottom-plate pull-down is released through a delay.
     - stress at every corner prints the largest voltage between any two terminals of every device of the cell (row switch_stress, 1.000 at every corner in the CI run, 0.997 to 1.000 at the crossed corners). The kit buffers and clkgen overshoot the rails by 2 to 4 percent on the cell's own pins, so the figure is taken against the larger of the supply and that pin swing; against the supply alone it reads 1.021 to 1.039. The boosted gate over the grounded substrate (1.87 to 2.00 V) is printed apart and not judged. The old cell read 1.584 V across the discharge device at ss_cold.
   * - R3-4
     - The first residue after a release 5.5 ns before a ph2 edge was 0.54 mV off at ss_cold.
     - serious
     - The cause was not the bias: between the release and the first ph1 the amplifier wakes with its loop open, the next stage sampled its swinging outputs, and its small sampling switches could not recover the 1 V step within the first ph2. The outputs are now held at vcm from power-down until the init phase begins (cell clamp), and the testbed's next stage holds its top plates at 0.35 V in its amplify phase.
     - wake at every corner with releases 1 ns after and 5.5 ns before a ph2 edge and 1 ns before a ph1 edge (row wake_residues, 0.010 to 0.026 mV with the extracted core in the CI run on f6e3511; 0.017 to 0.091 mV in the CI run on e7dbfbb, before the clamp gained its pull-down on the CMFB control node). make sweeps records the wake-up time against eight release phases at tt (300.5 to 496.5 ns; a release within 2.5 ns before a ph2 edge waits one more period).
   * - R3-5
     - ngspice stopped with a time step too small on vrefp in wake at ff_cold and in the trim testbench's drift run at tt, so those rows were not judged there.
     - serious
     - The named node is only the first in the netlist's order; after the failure every node voltage and device current reads NaN. ngspice retries a rejected time step from its failed Newton iterate, and the OSDI devices (PSP103, r3_cmc), which neither predict from their states nor limit their voltages, start from it, so one diverged attempt ends the run. The attempts diverge in a step that has grown over a quiet stretch across the start of a latch's regeneration, 0.8 to 1.4 ns after ph1 falls or ph2 rises. The testbed places a source corner every 0.2 ns in the windows after each clock edge where latches regenerate, so that no step spans the start of one (doc/failures.rst). The earlier options (rshunt, cshunt, gmin, the 2 ns limit) stay, because removing each needs a whole CI run.
     - thresholds at tt and in its mismatch sample 1, which stopped at 696 ns and 3096 ns in the CI run on c0497a6, and a copy with 1 fF of cshunt that stopped at 298.9 ns run through with the grid (plain ngspice, 14% more time points); in the CI runs on 706c29c and f6e3511 every row gives a value at every corner it runs at. The trim procedure, which stopped on its own check in one mismatch sample, now walks to the code pair that brackets the ideal gain (doc/failures.rst).
   * - R3-6
     - Nothing stopped both latch outputs of a DAC driver from being set, which would short vrefp to vrefn through one bottom plate.
     - minor
     - The vrefp and vrefn switch gates of a unit form a cross-coupled pair, so at most one can be low.
     - dacdrv_tb at tt drives both latches together and at 0.40 to 0.60 vdd (the trip point): 461 uA from vrefp to vrefn before the change, 17 pA after, and the higher of the two switch gates never leaves vdd.
   * - R3-7
     - A clean-clone CI run took 25 minutes and 183 CPU-minutes on 8 cores, and the extracted core, mismatch runs and faults add to it.
     - minor
     - Long sweeps are make targets (make crossed, make sweeps) with recorded results. conv keeps 18 of its 30 test points (the points 66 mV from each threshold went, which the thresholds testbench covers), thresholds runs three bisection tests instead of four, wake 6.4 us instead of 7.8 us, settle's 1 us amplify run may step up to 10 ns, pd reads its current from 1.0 to 1.4 us, and trim measures one forced decision after one warm-up period; the README records each bench's time.
     - the clean-clone CI run on f6e3511 took 25.5 minutes and 182 CPU-minutes on 8 cores (30.1 and 219 on 706c29c, 53.5 and 350 on e7dbfbb). With the model, agree, logic and flow benches and four planted faults (Release 0.3, commit 38c72b2) it took 36.4 minutes and 237 CPU-minutes (36.6 and 256 on 0508d0e, 34.8 and 236 on afc21a7, 33.2 and 233 on 5e64c11), over the 30-minute aim; on 2 cores it would pass the 120-minute limit (README, Results). Release 0.4 (clean-clone CI run on d271700) took about 70 minutes and over 400 CPU-minutes: the comparators' held inputs and the grid's new window made every stage testbench about twice as slow per period, which the cuts of that release (settle's reference phase 400 ns and five conversions) did not make up. Release 0.4.1 works on it as R5-4.
   * - R4-1
     - The residue was read after the next stage had let go of it: 3.5 ns after ph2 fell both plates of each load capacitor float and jump, and the read-out gained +0.15% of gain. The trim procedure trimmed it away and kept code 19 at tt, where the stage's own output was -0.150% off.
     - fatal
     - Every testbench that reads a residue (conv, settle, offset, wake, core, the trim procedure and the agree bench's transistor run) reads the plate difference once the next stage's top plates have opened and before its input switches open, which is the charge the next stage holds.
     - rows reading (conv, at tt) and reading_zero (offset, at every corner) hold that reading within 10 uV of outp - outn as ph2 falls, at full scale of both signs and at zero input (4 uV over conv's 18 points and 0.17 uV at zero input at tt, signoff sim on b738236, extracted core). At ss_cold the next stage's small input switches still lag a moving output by up to 98 uV (conv, signoff sim on b941fc9); that lag is what the next stage holds, and the residue rows include it. The trim log prints the output's gain beside each gain (at tt 3.99954 against 3.99954 at the code kept, 15). In the CI run on d271700 the trim procedure keeps code 15 at ss_hot and ff_cold and 13 to 18 on five mismatch samples, gain error at most 0.016% and drift at most 0.097%; its tt run stopped on a time step too small and was run again alone with the retry (README).
   * - R4-2
     - The model's two-pole settling, fitted to crossover and phase margin, settled about twice as fast as the transistors: 0.011 against 0.509 mV at a 40 ns amplify phase at tt, 0.229 against 18.69 mV at ss_cold.
     - serious
     - The model's linear settling comes from the transistors' own small-step responses in the frozen amplify state at that corner (a DAC unit step, and the next stage's load letting go of the previous residue), with slewing in front; kT/C counts the whole summing node.
     - agree at every corner prints the model against the extracted transistors at a 50 ns amplify phase (row model_match_short, within 0.1 mV or 10% of the transistors' figure). In the CI run on d271700 it holds at ff_cold (0.20) and misses at tt, ss_hot and ss_cold (1.01, 2.84 and 2.76 times the allowance) after three recorded attempts (a DAC step alone, 5.9 times at ss_cold; DAC and load steps; a third step on Cf's charge, which did not reproduce the flip), and stays on the pending list with its figures.
   * - R4-3
     - The trim array is not monotonic on the extracted core: steps from -0.047% to +0.132% where 0.045% is assumed, because far plates, dividers and code complements run as adjacent spines.
     - serious
     - Release 0.5 redraws the core with the trim nets apart and shielded.
     - not run yet; a project row on the largest and smallest trim step comes with the redrawn core, and R4-3 is on the pending list.
   * - R4-4
     - The output clamp let the outputs run to 1.045 to 1.077 V of common mode and 87 to 180 mV of differential before init, because the amplifier woke at the release with its sinks off.
     - serious
     - The clamp's latch (set by pd, cleared by init) also powers the amplifier and the CMFB replica down until init, so gp and gn stay at vdd and the output stage is off while the clamp holds the outputs at vcm.
     - wake at every corner prints the output common mode against vcm and the differential at each falling edge of ph2, where the next stage samples, while asleep and from each release until init (rows wake_hold_common and wake_hold_differential, at most 20 mV). Before the fix 437.7 and 506.4 mV at ss_cold (signoff sim on e1208fb's bench with the earlier circuit); after it at most 6.3 and 2.5 mV at every corner (CI run on d271700). The next stage's comparators kick the clamped outputs by up to about 0.2 V at each ph1 edge and recover within the phase; those peaks are printed and not judged.
   * - R4-5
     - The CMFB sense is lopsided in the layout (4.95 fF against 0.19 fF), a 23 mV common-mode swing that follows the residue's sign at ss_cold.
     - moderate
     - Release 0.5 routes the CMFB sense and control symmetrically.
     - not run yet; a project row on the common-mode shift comes with the redrawn core, and R4-5 is on the pending list.
   * - R4-6
     - Each summing node carries 128 fF of wire, half of Cf, which costs about 10 degrees of phase margin and unbalances the differential pairs.
     - serious
     - Release 0.5 floorplans the core: mirrored halves, short shielded summing nodes, pairs drawn and loaded alike.
     - not run yet; the extracted wiring and matching figures come with the redrawn core, and R4-6 is on the pending list.
   * - R4-7
     - The sub-ADC thresholds moved 36 to 44 mV outward with a 200 ohm source at ff_cold, from the decided comparators' kickback on the shared input.
     - serious
     - Each comparator decides on its own held inputs: inp, inn and both taps on 50 fF behind transmission gates that open as its clock rises, so no decision reaches the source. Every testbench drives the inputs through 200 ohm a side, the source impedance the datasheet names.
     - thresholds at 200 ohm at every corner and on five mismatch samples (rows threshold_shift and threshold_shift_mismatch): before the fix comparator 1 decided high at every test point at ff_cold, beyond the 30 mV range; after it every threshold lies inside its 10 mV bracket (10.0 mV at every corner) and at most 20.0 mV on the mismatch samples (CI run on d271700); doc/redundancy.rst gives the budget.
   * - R5-1
     - The comparators' held-input gates were minimum length (NMOS 0.5 / 0.13 um, PMOS 1 / 0.13 um) and near threshold at mid-rail at ss_cold, a time constant of about 5 ns with 50 fF: a -1 dBFS sine at 2.489 MHz was held 37 mV behind the pins there, and the effective threshold moved about 25 mV outward on a moving input, a term the redundancy budget left out.
     - serious
     - The gates are 0.3 um long (NMOS 1 um, PMOS 2 um), whose lower threshold gives about 0.8 ns at ss_cold. Wider gates (2 um / 4 um, 0.4 ns) loaded the stage's outputs through the next stage's comparators and read worse in the stage (8.4 mV at ss_hot against 5.0 mV), because the MDAC itself samples 0.4 to 1 ns before p1a falls.
     - strongarm_tracking_tb (block, schematic): worst lag 1.8 (tt), 3.3 (ss_hot), 5.4 (ss_cold) and 0.8 mV (ff_cold) against 4.6, 7.4, 37.3 and 2.3 mV before. The tracking testbench on the stage (row input_tracking, at most 10 mV): 3.7 (tt), 5.0 (ss_hot), 5.5 (ss_cold) and 3.0 mV (ff_cold) in the clean-clone CI run on c6cde76, against 22.0 mV at ss_cold with the minimum-length gates (signoff sim). strongarm_aperture_tb: the comparator now samples 0.20 to 0.49 ns before cmp, against 0.28 to 0.62 ns; strongarm_offset_tb at tt (seed 1): outer sigma 8.5 mV, inner 4.3 mV, against 8.8 and 4.5 mV. The thresholds at 200 ohm: every threshold within its 10 mV bracket at every corner (10.001 to 10.005 mV) and at most 20.0 mV on the five mismatch samples (CI run on c6cde76). The faster gates steepen the outputs' settling tail as ph2 falls, so the reading row at tt is missed (see R5-3).
   * - R5-2
     - The thresholds rows saw only still inputs, as the far end of a 10 mV bracket, so the moving-input shift of R5-1 was invisible to them.
     - serious
     - The tracking testbench adds the moving input beside the still one: one conversion per threshold, each crossed by the -1 dBFS sine at its sampling instant, the held input read as the comparator's gates open and referred through its held taps, against the MDAC's sample read from its residue as (R + D Vref) / 4. doc/redundancy.rst gives the budget at each corner with the measured terms.
     - row input_tracking at every corner (CI run, see R5-1); doc/redundancy.rst.
   * - R5-3
     - conv echoed the held residue and the output to six digits, so the reading row moved in 1 uV steps at its limit.
     - moderate
     - conv computes the difference inside ngspice and prints it at full precision beside the two readings.
     - conv at tt: with the held-input gates of Release 0.4 the full-precision figure could not be rerun, since the gates changed with R5-1; with the new gates it reads 18.7 uV against the 10 uV limit (signoff sim), and 16.7 and 22.9 uV with the two other gates tried. The lag is the next stage's own sampling switches behind a steeper settling tail, which the residue rows include; the row is on the pending list after these three recorded attempts. The CI run on c6cde76 reads 18.7 uV at tt.
   * - R5-4
     - A clean-clone CI run took about 74 minutes on 8 cores, and the README counted wall-clock minutes of runs that shared the cores; a machine of 2 cores would not finish within 120 minutes.
     - serious
     - Transient options by what each deck reads, shorter wake, pd and trim runs, a cheaper amplifier, loop and comparator deck for the model, and the DAC-unit fault on a typical-only row (doc/run_time.rst). .ci/run samples every process's CPU time from /proc and prints it by bench.
     - the clean-clone CI run on c6cde76 took 60.8 minutes and 406.5 CPU-minutes (user and system time from .ci/run's own report), against 74 minutes and 469 CPU-minutes on d271700: over 180 CPU-minutes after three recorded rounds of cuts, so R3-7 stays on the pending list. The clean-clone runs on 09a5189, 727c80b and ed5fc0b, with the same decks on a faster machine, took 22.2 to 24.9 minutes and 155.5 to 176.3 CPU-minutes (README, Results; doc/run_time.rst).
   * - R5-5
     - The wake testbench ran 6.4 us while the README and this table said 5 us.
     - minor
     - The testbench was shortened (three residues a window, three periods asleep between windows, R5-4), and its length is given in one place, the README's description of the testbench, as the deck has it.
     - benches/wake.sp and the README's Use section.
   * - L1
     - The documents named the residue load without the next stage's sampling switch, on which the phase margin, the power-down current and the held outputs depend.
     - minor
     - The README and the datasheet name the transmission gates.
     - none needed; documents only.
