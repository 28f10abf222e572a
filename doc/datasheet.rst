lonmdac datasheet
=================

lonmdac is the 2.5-bit first stage of a 10-bit, 5 MS/s pipelined ADC, a hard macro on IHP SG13G2 built from sg13_lv devices for 1.14 to 1.26 V and -40 to 125 C. It samples a 1.0 Vpp differential input on a bottom-plate-sampled flip-around MDAC, resolves one of seven levels with six StrongARM comparators and amplifies the residue by four for the next stage. Redundancy of Vref/8 in the sub-ADC absorbs comparator offset, so only the MDAC must be accurate to 10 bits. A 5-bit capacitor array on the feedback capacitor trims the interstage gain in production. The stage sleeps between bursts, and its first conversion after a wake-up is valid. The macro comes with its digital side (thermometer encoder, force decoder and digital correction) as synthesisable logic, and with an error-and-noise model whose parameters are simulated from the transistors at each corner.

Block diagram
-------------

.. code-block:: text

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

    d[5:0] --> lonmdac_logic: ones count, latency, dout = 128 (D + 3) + B --> dout[9:0]
               force decoder --> test, force[5:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - inp, inn
     - in
     - analog input, 1.0 Vpp differential (Vin = inp - inn within +-Vref) about 0.6 V
   * - outp, outn
     - out
     - residue R = 4 Vin - D Vref, valid at the falling edge of ph2; drives the next stage: 0.5 pF per side, sampled through transmission gates of NMOS 1 um / 0.3 um and PMOS 2 um / 0.3 um, and six comparators
   * - vrefp, vrefn, vcm
     - in
     - references of 0.85, 0.35 and 0.6 V from 25 ohm; Vref is vrefp - vrefn at the pins (0.4958 V at tt in the model bench of the CI run on c6cde76, because the ladder draws 83 uA)
   * - ph1, ph2
     - in
     - two-phase non-overlapping clock, 5 MHz, 95 ns high, at least 2.5 ns apart
   * - pd
     - in
     - power-down, active high; the release is taken at a ph2 rising edge and the clocks restart at the next ph1 rising edge
   * - trim0 to trim4
     - in
     - feedback trim code, 16 nominal; a higher code lowers the gain by about 0.045% a step
   * - test, force0 to force5
     - in
     - with test high, force[5:0] (thermometer) replaces the comparator decisions at the DAC drivers and on d[5:0]
   * - d0 to d5
     - out
     - latched decisions, thermometer (d0 the lowest threshold), valid from 5 ns after ph2 rises to the end of ph2; D = (number of ones) - 3

The digital side's ports are listed in doc/flow.rst.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.14 to 1.26 V
     - sg13_lv devices only
   * - Temperature
     - -40 to 125 C
     -
   * - Sample rate
     - 5 MS/s
     - one conversion in 200 ns
   * - Full scale
     - +-Vref differential
     - 1.0 Vpp with the 0.5 V reference
   * - Input source impedance
     - at most 200 ohm per input
     - every row holds at 200 ohm, which every testbench uses
   * - Reference source impedance
     - 25 ohm
     - as in every testbench
   * - Residue load
     - 0.5 pF per side, sampled through transmission gates of NMOS 1 um / 0.3 um and PMOS 2 um / 0.3 um, and six comparators
     - the next stage, sampled on ph2. The phase margin, the power-down current and the held outputs are specified with this next stage; a next stage that samples through a lower-resistance switch, such as a bootstrapped one, is not covered.

The corners of every figure below are tt (tt, 1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C), ss_cold (ss, 1.14 V, -40 C) and ff_cold (ff, 1.26 V, -40 C), with resistors and capacitors at their matching corners (wcs with ss, bcs with ff); the power-down current adds 125 C and -40 C at every corner, and the trim rows run at 27 C and 1.2 V.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of ``make check`` on commit c6cde76 (signoff run of signoff/lonmdac.toml) unless it names another run. That run did not sign off. Its verdict is OPEN, with 33 of the 35 spec items met and two rows missed, both on the pending list. model_match_short misses at tt, ss_hot and ss_cold (under Model results), and the project's row reading, the held residue against outp - outn as ph2 falls, misses at tt (below). Every planted fault was caught (4 of 4), and the extracted core's own configuration (signoff/core.toml) signed off in the same run. The stage testbenches simulate the MDAC core as extracted from its layout and every other cell from its schematic, with the inputs driven through 200 ohm each. The sndr rows come from the model with parameters simulated at that corner on the same netlists, the logic rows from RTL simulation and the flow rows from the routed digital side. At ff_cold the operating points of the conv, settle and thresholds testbenches converged only by ngspice's transient fallback after gmin and source stepping failed, which signoff notes. Each figure is the worst over the row's runs at that corner. The table is generated from the run by doc/results.py.

.. include:: results.rst
   :start-after: =======

The rows that the extracted core carries in the CI run on c6cde76, beside the same testbenches on the schematic core from Release 0.3 (``signoff sim --schematic`` of conv, settle, loop and wake on commit 3cf495c, with a 50 ohm source, the comparators without held inputs and the residue read after the next stage had let go of it; not rerun in this release) and the model (agree bench of the CI run on c6cde76, with its parameters simulated on the extracted core):

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - conv.error_mv (mV)
     - extracted (c6cde76)
     - 0.1105
     - 0.1328
     - 0.1073
     - 0.0995
   * -
     - schematic (3cf495c)
     - 0.042
     - 0.039
     - 0.023
     - 0.047
   * - settle.error_mv (mV)
     - extracted (c6cde76)
     - 0.0035
     - 0.0185
     - 0.0555
     - 0.0010
   * -
     - schematic (3cf495c)
     - 0.002
     - 0.008
     - 0.061
     - 0.016
   * -
     - model (c6cde76)
     - 0.0002
     - 0.0044
     - 0.1017
     - 0.0001
   * - loop.pm_deg (deg)
     - extracted (c6cde76)
     - 67.8
     - 68.8
     - 67.3
     - 66.5
   * -
     - schematic (3cf495c)
     - 81.3
     - 81.6
     - 81.1
     - 80.8
   * - loop.cm_pm_deg (deg)
     - extracted (c6cde76)
     - 79.5
     - 81.3
     - 78.9
     - 77.0
   * -
     - schematic (3cf495c)
     - 83.6
     - 84.9
     - 83.4
     - 81.3
   * - wake.error_mv (mV)
     - extracted (c6cde76)
     - 0.0010
     - 0.0028
     - 0.0418
     - 0.0025
   * -
     - schematic (3cf495c)
     - 0.002
     - 0.002
     - 0.013
     - 0.005
   * - wake.time_ns (ns)
     - extracted (c6cde76)
     - 496
     - 496
     - 496
     - 496

The extracted core's wiring (127 to 128 fF on each summing node in the extracted netlist of the CI run) and the next stage's held comparator inputs, which add about 0.3 pF per side to the amplifier's load, leave 66.5 to 69.0 degrees of phase margin over trim codes 0, 16 and 31, at least 66.5 degrees at ff_cold. The conversion error stays below a third of the 0.49 mV limit.

Active power is 0.653 mW at tt, against 2.4 mW (power testbench, extracted core). The power-down current peaks at ff and 125 C (4.81 uA); at -40 C it is below 0.04 uA at every corner (pd testbench, extracted core). Every residue after a release, the first included, lies within 0.042 mV input-referred of its steady value (wake_residues, at ss_cold). From power-down until the init phase the outputs sit within 6.7 mV of vcm (ss_hot) and 2.5 mV of each other (ss_cold) where the next stage samples them (wake_hold_common and wake_hold_differential, wake testbench, extracted core). The stretch row for wake-up within 300 ns is missed: 496 ns at every corner for a release in the gap before a ph2 rising edge, the worst phase.

In this release the comparators' held-input gates are NMOS 1 um / 0.3 um and PMOS 2 um / 0.3 um, which follow a moving input at mid-rail with a time constant of about 0.8 ns with 50 fF at ss_cold (doc/redundancy.rst). A new tracking testbench drives a -1 dBFS sine at 2.489 MHz through each threshold at its sampling instant and compares each comparator's held input with the MDAC's sample. The project's row input_tracking holds the difference within 10 mV. It reads 3.7 (tt), 5.0 (ss_hot), 5.5 (ss_cold) and 3.0 mV (ff_cold) on the extracted core. The next stage's comparators hold their inputs through the same gates, and with them the next stage's sampling switches hold the residue 18.7 uV from outp - outn as ph2 falls at tt, over the 10 uV of the row reading (conv testbench, extracted core). At zero input the two agree within 2.5 uV at every corner (reading_zero, offset testbench). The residue rows are read as the next stage holds them, so they include that lag.

Model results
-------------

The model bench's parameters at each corner, from the same CI run on c6cde76 (spec/model/CORNER/parameters.json), simulated on the extracted core with the other cells from their schematics:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Vref at the pins (V)
     - 0.4958
     - 0.4962
     - 0.4962
     - 0.4954
   * - loop gain at 100 Hz
     - 1905
     - 1247
     - 2494
     - 2343
   * - crossover (MHz)
     - 23.3
     - 19.1
     - 19.8
     - 29.6
   * - phase margin (deg)
     - 68.1
     - 69.0
     - 67.5
     - 66.9
   * - slew rate, differential (V/us)
     - 40.4
     - 33.3
     - 30.6
     - 48.3
   * - start delay after ph2 (ns)
     - 1.26
     - 3.30
     - 1.85
     - 0.19
   * - Cf, per side (fF)
     - 254.8
     - 279.9
     - 279.7
     - 229.7
   * - DAC unit, per side (fF)
     - 127.4
     - 139.9
     - 139.8
     - 114.8
   * - summing node, per side (fF)
     - 1290
     - 1387
     - 1386
     - 1196
   * - amplify output noise (V2)
     - 4.32e-07
     - 5.56e-07
     - 3.26e-07
     - 3.64e-07
   * - comparator offsets, 1 to 6 (mV)
     - +1.2 +0.8 +0.3 -0.3 -0.8 -1.2
     - +1.5 +0.9 +0.4 -0.4 -0.9 -1.5
     - +1.4 +0.9 +0.4 -0.4 -0.9 -1.4
     - +1.0 +0.4 +0.3 -0.3 -0.4 -1.0
   * - trim code chosen on the model
     - 15
     - 14
     - 15
     - 15
   * - SNDR / SFDR (dB)
     - 59.22 / 82.1
     - 58.95 / 81.9
     - 59.59 / 84.6
     - 59.43 / 82.9

The comparator offsets at the four corners are within 1.5 mV, because each comparator decides on its own held inputs; every threshold lies inside its ideal value. In this release the model's comparator deck finds each threshold by bisection in place of a slow input ramp. On the five fixed-seed mismatch samples at tt the SNDR is 58.77 to 59.19 dB (SFDR 69.8 to 81.9 dB), the loop gain 1851 to 2004, the phase margin 67.3 to 70.2 degrees and the comparator offsets up to 18.8 mV. At the nominal 95 ns amplify phase the model's settling error, in the table under Electrical characteristics, lies within 0.096 mV of the extracted transistors' at every corner in the agree bench (model_match, worst at ss_cold, against 0.1 mV). At a 50 ns amplify phase the model reads 0.066, 1.69, 4.78 and 0.002 mV against the transistors' 0.170, 1.53, 6.50 and 0.020 mV, so model_match_short misses at tt, ss_hot and ss_cold (1.06, 2.91 and 2.65 times its allowance) and is on the pending list. All figures are from the CI run on commit c6cde76.

The long runs of ``make model-sweeps``, outside CI, on the tt parameters of the CI run on d271700 (and of its mismatch samples and ss_hot). They were not rerun on the parameters of the run on c6cde76:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result (model)
   * - DNL and INL, noiseless ramp of 64 points a code over all 1024 codes
     - DNL 0.016 LSB and INL 0.015 LSB (the ramp's resolution), no missing code; on mismatch sample 3 DNL 0.25 LSB and INL 0.40 LSB, on sample 2 0.16 and 0.16 LSB
   * - 65536-point spectrum, -1 dBFS at 2.487 MHz
     - SNDR 59.25 dB, SFDR 89.3 dB
   * - SNDR against input frequency, 4096 points
     - 59.21, 59.30, 59.25, 59.16 and 59.21 dB at 0.08, 0.62, 1.25, 1.87 and 2.49 MHz (58.83 to 59.00 dB at ss_hot)

The SNDR is flat with frequency because the model holds no input tracking bandwidth, aperture or switch distortion; these are left to the transistor benches, where conv reads at most 0.133 mV of input-referred error at DC (CI run on c6cde76, extracted core) and input_tracking gives the held inputs' lag behind the sine.

Plots
-----

The plots are drawn from the CI run on c6cde76 by doc/plots.py (make plots), the model's curves with the parameters that its model bench wrote at tt.

.. image:: residue_transfer.png

Residue against input at tt: the model's seven segments and the conv testbench's points on the extracted core.

.. image:: settling.png

The slowest settling of the settle testbench, conversion 1 at ss_cold, extracted core.

.. image:: loop_gain.png

Differential loop gain and phase at trim code 16 at every corner, extracted core.

.. image:: spectrum.png

The model's output spectrum at tt.

.. image:: trim_gain.png

Gain error against trim code at tt: the model's line and the codes that the trim bench of the same run measured on the extracted core, at 1.2 V and 27 C and, for the code kept, over supply and temperature.

.. image:: wake.png

Input-referred error of each residue after the three releases of the wake testbench, at every corner, extracted core.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time within a 200 ns period
   * - ph1 rises: input sampled, outputs reset, CMFB refreshed
     - 0
   * - ph1 falls: top plates open (sampling instant), comparators hold their inputs and fire
     - 95 ns
   * - bottom plates open, decisions latched
     - 96 ns; decisions by 99 ns
   * - ph2 rises: Cf to the output, DAC units to vrefp or vrefn
     - 97.5 ns
   * - d[5:0] valid
     - 102.5 ns to the end of ph2
   * - ph2 falls: residue valid, sampled by the next stage
     - 192.5 ns
   * - Cf, DAC and trim switches open (ph2d)
     - about 1.5 ns after ph2 falls

The digital side's clock must rise in ph2, while d[5:0] is valid. Its dout carries the stage code LATENCY clocks (default 4) after the sample, added to the back end's word of the same sample.

Power-down and wake-up
----------------------

With pd high every analog current is off, the internal clocks are gated, the ladder is isolated from the reference pins, every DAC switch is open and the outputs are held at vcm by a small clamp. The clamp's latch keeps the amplifier and the CMFB replica powered down after a release until the init phase begins, so the output stage stays off and the clamp holds the outputs at vcm until then. The clock may keep running. A release of pd is taken at the next ph2 rising edge and the clocks restart at the ph1 rising edge after it, so no runt phase reaches a switch. In that first ph1 the CMFB's sensing capacitors are initialised (outputs at vcm, control plates at the replica), and the first residue is valid at the end of the first ph2: at most 496.5 ns after the release, depending on the release's phase against ph2 (300.5 to 496.5 ns at tt, make sweeps, first recorded on commit 217802f and not rerun on c6cde76). The wake testbench, whose releases fall at the worst phase, reads 496 ns at every corner (CI run on c6cde76, extracted core). Every residue after a release, the first included, is within 0.49 mV input-referred of its steady value (row wake_residues).

Trim procedure
--------------

The interstage gain is trimmed once in production, at 27 C and 1.2 V, with the procedure in lonmdac/trim.py, which the trim bench runs on the transistors. The tester holds test high and forces decision 0 (force[5:0] = 000111), so that the DAC term is the same at both inputs and cancels in the step. For each trim code to be measured it applies two DC inputs of -0.1 Vref and +0.1 Vref, each for one conversion, after one warm-up conversion at the start of each run, and reads the residue that the next stage holds at the falling edge of ph2 of each; the gain is the residue step over the input step. The trim bench's log prints, beside each gain, the gain of outp - outn as ph2 falls.

#. Measure codes 0, 16 and 31. The gain must fall in a straight line through the three; code 16 more than two steps off the line through codes 0 and 31 means that the trim bits are out of order, and the part fails.
#. Find where the line through code 16, with the slope of codes 0 and 31, crosses a gain of four, and measure the two codes either side of the crossing in one run.
#. If those two bracket a gain of four, keep the better of them. Otherwise walk one code at a time from the better one towards the ideal gain, at most four codes, until two measured neighbours bracket it, and keep the best code measured. No bracket within four codes fails the part.
#. Write the code into the trim fuses or register.

In this release the second step measures both codes either side of the crossing in one run, where the procedure of Release 0.4 measured the predicted code alone and walked from it.

The pass criterion is a gain within 0.1% of four at the code kept. On the extracted core the procedure keeps code 15 at tt, ss_hot and ff_cold, with gain errors of 0.013 (tt), 0.0004 (ss_hot) and 0.017% (ff_cold), and codes 14, 18, 13, 15 and 16 on the five mismatch samples (at most 0.020%, sample 5). The two codes either side of the crossing bracketed the ideal gain at tt, at ff_cold and on samples 2, 4 and 5. At ss_hot and on samples 1 and 3 both lay on the same side, and one more code (14, 13 and 12) closed the bracket. With the code kept, the gain stays within 0.097% over 1.14 to 1.26 V and -40 to 125 C (ff_cold; 0.052% at tt, 0.083% at ss_hot, at most 0.053% on the mismatch samples). No trim deck needed the retry with reltol of 1e-4. These figures are the trim bench's of the CI run on c6cde76 (spec/trim/CORNER/command.log). At tt the gain of outp - outn as ph2 falls agrees with the held residue's within 0.0002 at every code measured. At ss_hot the held residue's gain at 1.14 V and -40 C reads 0.0031 above the output's, and that point sets ss_hot's drift. One step is about 0.045% of the gain and the span about 1.4%, from +0.67% at code 0 to -0.73% at code 31 at tt, so the transistors' gain at the nominal code 16 is 0.05% low. The procedure makes four to nine gain measurements (codes 0, 16 and 31, the two codes either side of the crossing, of which code 16 is taken from its first measurement, and at most four in the walk), two conversions each, so the stage itself needs at most 18 conversions of 200 ns after its first conversion from a wake-up; the tester's settling of its DC inputs, not the stage, sets the test time. A missing, garbled or unreadable residue record stops the procedure (tests/test_model.py and tests/test_trim.py hold cases of each in tests/cases/).

Error-and-noise model
---------------------

lonmdac/model.py models the stage as its equations. The sub-ADC compares the sampled input with thresholds at k Vref/8 (k = -5, -3, -1, 1, 3, 5) plus each comparator's offset. The residue is the charge balance of the flip-around MDAC, R = (Ctotal Vin - Vref sum(Ci si)) / Cf, with Cf and each DAC unit Ci as drawn in the extracted core (si is +1 or -1 by decision i), times T0/(1 + T0) for the loop gain T0, with the trim code's feedback capacitance. Settling is taken from the transistors' own small-step response at that corner. In the frozen amplify state, a 100 mV differential step on one DAC unit's plates gives the normalised error eD(t) of the residue as the next stage's load holds it, sampled every 0.25 ns to 130 ns, so the loop's slow tail and the next stage's sampling switches are in it. A residue V left alone would be V eD(t) short at time t after the start delay. The output starts from the ph1 reset and slews at the measured slew rate until it meets that response where the response's own slope has fallen to the slew rate, and follows it from there. The next stage's load starts each amplify phase from the previous residue Vp, and a second step, in series with the next stage's input, gives eL(t), with which the load lets go of it, so the residue is short by a further Vp eL(t). Input-referred noise is the sampling noise of both sides, 2kT Csum/Cs^2, where Csum is the whole summing node: the sampling units Cs, their extracted wiring, the trim units and the capacitance of the amplifier inputs and the top-plate switch in the frozen state, 1.24 (ss_hot and ss_cold), 1.27 (tt) and 1.30 (ff_cold) times Cs in the model bench of the CI run on c6cde76. The amplify phase's output noise from .noise over the stage gain squared comes on top, and both are drawn per conversion from a fixed seed. An ideal 8-bit quantiser over R = +-Vref and the digital correction dout = 128 (D + 3) + B complete the converter. The model trims itself with the production procedure before it converts.

Noise is estimated from .noise and kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The output noise is integrated from 1 kHz, the bin width of the 4096-point record, to 10 GHz with the amplify state frozen and the capacitor-only nodes floating in the noise analysis. Counting the whole summing node raises the sampling noise power by about a quarter, and the model's SNDR reads 59.17 dB at tt and 59.52 dB at ss_cold (model bench, signoff sim on commit 0e76f76) against the 59.22 and 59.59 dB of the CI run on c6cde76.

The model bench (python3 -m lonmdac.model model) simulates, at the bench's corner and mismatch seed: a testbench of the whole stage that converts a full-scale input (slew rate, start delay and pin Vref) and then freezes the amplify state for the loop gain at 100 Hz, the crossover and phase margin (Tian's method), .noise, the two small-step responses and the capacitance of the devices on the summing nodes; the sixteen sampling units as the stage draws them at that corner and seed, with their extracted wiring; and a comparator testbench of the ladder and six comparators, each finding its threshold by bisection to 0.25 mV. It then converts a coherent -1 dBFS sine of 4096 points at bin 2039 (2.489 MHz) and prints model.sndr_db and model.sfdr_db. The agree bench compares the model's settling error with that of the extracted transistors, on the stimulus of the settle testbench, conversion by conversion, at the nominal 95 ns amplify phase (model_match, within 0.1 mV) and at 50 ns (model_match_short, within 0.1 mV or 10% of the transistors' worst conversion, whichever is larger, printed as the worst difference over that allowance).

The frozen amplifier and the comparator testbench draw their own mismatch at a seed, not the stage's own six comparators; the sampling units are the stage's own. The model leaves out the amplifier's gain variation over the output swing, the sampling switch's distortion and its tracking bandwidth, comparator noise and the amplifier's offset, so its linearity and its SNDR against frequency show the capacitor ratios, loop gain, settling and noise alone. Its settling is linear. At a 50 ns amplify phase it holds the extracted transistors only at ff_cold and misses at tt, ss_hot and ss_cold (agree bench of the CI run on c6cde76, figures under Model results), because the next stage's sampling switches let go of a large previous residue at a rate that depends on its swing.

Layout
------

The MDAC core (ota, cmfb, caparray and trimarray) is drawn as one cell by layout/core.tcl with the kit's device generators in Magic: the sixteen unit capacitors in a common-centroid checkerboard with a dummy ring, the input pair and the second-stage pair interdigitated with dummies, each summing node between ground shields, and guard rings on every device. It measures 189.7 um by 514.8 um, has zero DRC errors and matches its schematic in LVS with 159 devices and 45 ports (signoff/core.toml in the CI run on c6cde76), and every stage testbench simulates it as extracted. The other cells are simulated from their schematics with estimated wire loads.

.. image:: core_layout.png
