Run time of the sign-off
========================

A whole clean-clone CI run (.ci/run) must land on a machine of two cores within 120 minutes, so it is held to 180 CPU-minutes (user and system time) and 30 minutes on eight cores. Nearly all of it is ngspice on the whole stage: every stage testbench carries about 950 MOS devices (the stage's 783, the next stage's comparators and switches, the kit's clock buffers), device evaluation takes about 83% of each step, and each 200 ns period costs 250 to 450 time points, most of them in the few nanoseconds after each clock edge where latches regenerate and the testbed's time-step grid sits. The cost of a bench is therefore set by its number of periods and runs, and by the transient options, much more than by its length in nanoseconds.

.ci/run samples the user and system time of every process from /proc once a second (lonmdac/cputime.py) and prints the CPU minutes of each bench after the run, summed over its corners and samples, beside the shell's own total from ``times``. These are the figures that the README's run table gives; a run's wall-clock minutes, which include waiting for a shared core, are not used.

Transient options
-----------------

Every stage testbench keeps the options that cure the time-step collapse (gear, 1 Tohm and 0.1 fF from every node, gmin of 1e-11, the testbed's time-step grid; doc/failures.rst). On top of them the decks use one of three sets, chosen by what the deck reads. The figures below were measured on copies of the decks that signoff sim wrote at tt, run with ngspice alone, side by side on a loaded machine; the relative CPU times are what counts.

.. list-table:: Option sets and their measured effect
   :header-rows: 1
   :widths: 24 22 54

   * - Options
     - Decks
     - Measured effect
   * - those of Release 0.4 alone
     - conv, settle (and through it the agree bench), wake, start
     - conv: trtol of 14 and a 5 ns step limit took 32% off it at tt but moved the reading row's figure from 22.9 to 27.9 uV (with 2 um / 4 um hold gates). settle: with klu they moved model_match at ss_cold from 0.0962 to 0.1192 mV, over its 0.1 mV limit (agree, signoff sim). wake: with a 0.1 pC charge tolerance they stopped with a time step too small at ss_hot and ff_cold in a clean-clone CI run
   * - trtol of 14, a 5 ns step limit
     - offset, pd, power, thresholds, tracking, the transients of loop and of the model's amplifier deck (5 ns limit alone there)
     - a 3-period trim deck takes 55 s instead of 74 s (-26%, measured with klu, which changes no figure) with residues within 6 uV; thresholds at tt 324 s instead of 446 s (-27%) with every bracket unchanged; offset at ss_cold reads reading_zero at 2.6 uV; tracking reads 5.46 and 5.02 mV at ss_cold and ss_hot against 5.43 and 5.02 mV with the options of Release 0.4
   * - as above, and a charge tolerance of 0.1 pC
     - trim
     - a 3-period trim deck takes 46 s (-38%); its residues move by up to 15 uV on a 0.4 V step, 38 ppm of gain against the 0.1% limit and the 0.045% trim step. A deck that stops with a time step too small is run again with reltol of 1e-4 (doc/failures.rst). Not used on thresholds, because 0.1 pC exceeds the charge on the comparators' 50 fF holding capacitors: with 2 um / 4 um hold gates it put thresholds 10 to 30 mV outward at ss_cold, where the tighter options hold every threshold within 10 mV

klu, ngspice's other sparse solver, changes no figure and factors the matrix in half the time, about 5% of a run, but it does not pivot as the default solver does: in a clean-clone CI run on 5265a36 the operating point failed in eight runs (two of the five offset samples, one thresholds sample, three trim samples, ff_cold's trim drift run at 1.26 V and -40 C, and the model's sample 5), with a singular matrix on an internal node of a poly resistor; the operating points of offset and thresholds sample 1 and of the three trim decks converged with the default solver. No deck uses klu.

Further options were tried on the 3-period trim deck on top of the charge tolerance and gained at most 3% of iterations each: a 10 ns step limit, trtol of 30, a charge tolerance of 1 pC, vntol of 10 uV with abstol of 0.1 nA, reltol of 2e-3. The time points left sit at the clock edges.

Testbench cuts
--------------

.. list-table:: Cuts and what they keep
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Cut
     - Check that it moves no row
   * - wake
     - three residues a window instead of five, and three periods asleep between windows instead of six: 4.2 us instead of 6.4 us, with the same three release phases
     - at tt the first residue reads 0.0018 mV against the window's last (0.0027 mV against the fifth before), wake-up 496 ns, held outputs 0.137 and 0.003 mV (signoff sim)
   * - pd
     - 600 ns instead of 1.4 us, averaged over 200 to 600 ns
     - asleep from the operating point the current settles within one period: at ff_cold and 125 C the 200 ns averages from 200 ns to 1.2 us agree within 0.1%, and the row's figure reads 4.808 uA in both lengths
   * - trim
     - the two codes either side of the line through codes 0, 16 and 31 are measured in one run, which brackets the ideal gain unless a unit's mismatch moved a code off the line (then the walk goes on one code at a time as before)
     - at tt the procedure keeps code 15 as before; a unit test covers the shared run
   * - model
     - the amplifier deck's step response is written with one wrdata instead of 521 echo lines, one frozen circuit serves ac, noise and both step responses, and the comparator deck finds each threshold by bisection in nine clocks instead of a 60-clock ramp
     - sndr at tt 59.211 dB before and after; loop gain, crossover, phase margin and noise within 3e-5, slew within 2e-4; comparator offsets within 0.34 mV of the ramp's at tt, ss_cold and one mismatch sample
   * - agree
     - the amplifier deck as in model, without its noise analysis, which the settling comparison does not use
     - settle_delta_mv at tt 0.00279 to 0.00293 mV, at ss_cold 0.09477 to 0.09484 mV
   * - loop
     - no separate operating point before each code's ac analysis; ac keeps its own
     - pm_deg within 0.003 degrees, cm_pm_deg within 0.025 degrees at tt
   * - dac_unit_size fault
     - aimed at the project row sndr_typical (the model's sndr at tt), so that it reruns one model run instead of four
     - the faulted copy reads 46.5 dB at tt, so the fault is caught

Cuts not made
-------------

The thresholds testbench without the next stage would take 17% off it with the same brackets, and replacing the next stage's comparators by capacitors would take more, but the next stage must load the stage as it is. Fewer conv points, settle conversions or wake windows would drop cases that rows rely on. Starting the trim decks awake would save most of each deck's first period, but an operating point with ph1 high leaves the next stage's comparators metastable; the trim procedure measures five codes at 27 C and 1.2 V and one code at four supply and temperature corners, each in its own run from power-down.

Attempts
--------

The run time was cut in three recorded rounds, each measured on the benches it touched: the transient options on the stage decks (klu, trtol of 14, a 5 ns step limit and a 0.1 pC charge tolerance, measured per deck as above); the shorter wake, pd and trim runs; and the model, agree and loop decks with the comparator bisection and the DAC-unit fault on one model run. A clean-clone CI run on 5265a36 with all of them lost eight runs to klu's operating point and two wake runs to time-step collapses, so klu went everywhere and conv, settle and wake went back to the options of Release 0.4. The clean-clone CI run on c6cde76 then took 60.8 minutes and 406.5 CPU-minutes on 8 cores, against 74 minutes and 469 CPU-minutes for Release 0.4, with every row, corner, mismatch sample and fault kept. Three later clean-clone runs on 09a5189, 727c80b and ed5fc0b, with the same decks on a quiet machine of the same kind that ran every bench 2.0 to 3.3 times faster in CPU time, took 22.2 to 24.9 minutes and 155.5 to 176.3 CPU-minutes (README, Results), inside both aims; the figures below are those of the run on c6cde76.

That is 13% less, well short of 180 CPU-minutes. The comparators' held-input gates, resized in the same release for a moving input, made each stage period about 10% dearer (conv at tt, same options), and the CI run's CPU figures are 1.3 to 1.5 times those of the same runs beside four others, because eight runs share the machine. The largest benches are thresholds (70.9 CPU-minutes), trim (67.1) and agree (50.8); their periods are set by the rows they serve (three bisection tests for each of six comparators at four corners and five samples; five codes and four drift corners for each of eight trim runs; three amplify phases of six periods each for agree).
