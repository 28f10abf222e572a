Sub-ADC redundancy budget
=========================

The sub-ADC may err by up to Vref/8 = 62.5 mV (input-referred, differential) at each threshold before the residue leaves the back end's range. Each comparator decides on its own held copy of inp, inn and its two ladder taps, 50 fF each behind a transmission gate that opens as cmp rises. cmp rises with p1a at the sampling instant, and the comparators decide within about 1 ns; the bottom-plate switches open on p1d 1.4 to 2.7 ns after cmp. The input pairs' gate charge therefore does not reach the input source, and the bottom plates' turn-off does not reach a decision. The budget is drawn up for a source impedance of up to 200 ohm per input, the largest that the datasheet names, which the testbed and the core testbench use.

The held-input gates are NMOS 1 um / 0.3 um and PMOS 2 um / 0.3 um. The longer channel lowers both thresholds (halo), so the gate conducts at mid-rail at ss_cold with a time constant of about 0.8 ns, where the minimum-length gates of Release 0.4 (NMOS 0.5 / 0.13, PMOS 1 / 0.13) with 50 fF had about 5 ns. Wider gates (2 um / 4 um) follow the pins faster but load the stage's outputs through the next stage's comparators and, in the stage, lead the MDAC's own sample by more (doc/failures.rst). The clock's feedthrough lifts all four held nodes of a comparator by up to 50 mV as the gates open, but at a threshold the held input and the held taps sit at the same voltages and move alike, so the pairs, which compare the two held differences, do not see it.

Stage figures are from the extracted core with every other cell from its schematic, from the clean-clone CI run named with each table. Block figures are from the schematic cells, run with ngspice on the testbenches in benches/cells at tt and on copies with each corner's model header, on commit 3bbcaa1.

Moving input
------------

The MDAC holds the charge of its bottom plates against its top plates as the top plates open on p1a. A moving input drives current through the top-plate switches, so the top plates stand a few millivolts apart as they open, and the charge held is that of the input 0.4 ns (ff_cold) to 1 ns (ss_cold, ss_hot) before p1a falls. The bottom plates' difference as p1a falls therefore misses the MDAC's sample by up to 7 mV on a -1 dBFS sine; 1.27 times the top plates' difference, the summing node's capacitance over that of the sampling units, accounts for all but 0.4 mV of it. The tracking testbench (benches/tracking.sp) therefore reads the MDAC's sample from its residue, (R + D Vref) / 4, and prints the bottom plates and the pins beside it. It drives a -1 dBFS sine at 2.489 MHz through 200 ohm per input, crossing each of the six thresholds at its sampling instant, rising for comparators 1, 3 and 5 and falling for 2, 4 and 6, one conversion per threshold after two warm-up periods (eight periods in all). Each comparator's held input is read as its inverted clock falls through half the supply, once both gate devices are off, and referred through its held taps. The project's row input_tracking holds the worst difference within 10 mV at every corner.

.. list-table:: Held input against the MDAC's sample, worst over the six thresholds (mV)
   :header-rows: 1

   * - Corner
     - Stage, minimum-length gates
     - Stage, 1 um / 2 um gates
     - Block, minimum-length gates
     - Block, 1 um / 2 um gates
   * - tt
     - 1.5
     - 3.7
     - 4.6
     - 1.8
   * - ss_hot
     - not run
     - 5.0
     - 7.4
     - 3.3
   * - ss_cold
     - 22.0
     - 5.5
     - 37.3
     - 5.4
   * - ff_cold
     - not run
     - 3.0
     - 2.3
     - 0.8

The stage figures with the 1 um / 2 um gates are the row input_tracking of the clean-clone CI run on commit c6cde76; those with the minimum-length gates come from an earlier revision of the tracking testbench with the same circuit and stimulus, signoff sim on the tree of commit 93f5ca1 at tt and ss_cold. The block testbench (benches/cells/strongarm_tracking_tb.sp) holds one comparator on ideal sources and gives the held input's lag behind the same sine at the clock edge, for an inner and an outer comparator, rising and falling; the inner one is the worse. In the stage the held input is compared with the MDAC's sample, which is taken 0.4 to 1 ns before p1a falls, while the comparators sample 0.2 to 0.5 ns before cmp rises with p1a (strongarm_aperture_tb); the minimum-length gates lagged by about as much as the top plates at tt and so matched the MDAC there, but not at ss_cold. Gates of 2 um and 4 um follow the pins within 2.6 mV in the block but read 8.4 mV (ss_hot) and 8.1 mV (ss_cold) in the stage, because they lead the MDAC's sample by more and load the next stage's inputs more (doc/failures.rst).

Budget
------

.. list-table:: Budget against Vref/8 = 62.5 mV, 200 ohm per input (mV)
   :header-rows: 1
   :widths: 30 14 14 14 14 40

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Static threshold shift: ladder, kickback, bottom-plate turn-off and systematic comparator offset
     - 10
     - 10
     - 10
     - 10
     - far end of the 10 mV bisection bracket, row threshold_shift (stage, extracted core), CI run on c6cde76: 10.001 to 10.005 mV; every threshold lies 0 to 10 mV inward of ideal
   * - Comparator offset, 3 sigma
     - 25.4
     - 25.4
     - 25.4
     - 25.4
     - strongarm_offset_tb (block, schematic) on tt mismatch with its seed 1, 1 um / 2 um gates (commit 3bbcaa1): 16 outer comparators, sigma 8.5 mV (inner 4.3 mV, 3 sigma 12.9 mV), against 8.8 and 4.5 mV with the minimum-length gates on the same seed; a tt figure at every corner, since only tt has a mismatch header
   * - Moving input
     - 3.7
     - 5.0
     - 5.5
     - 3.0
     - row input_tracking (stage, extracted core), CI run on c6cde76
   * - Amplifier offset, input-referred
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - row output_offset_mismatch (stage, extracted core), worst of five fixed-seed samples at tt, 2.35 mV in sample 2 of the CI run on c6cde76; a tt figure at every corner
   * - Comparator noise, 3 sigma (estimate)
     - 1.7
     - 2.0
     - 1.5
     - 1.5
     - estimated from kT/C of the four 50 fF held capacitors at each corner's temperature (0.58, 0.66, 0.51 and 0.51 mV rms); the input pair's own noise while it integrates is not simulated
   * - Margin left, every term at its worst
     - 19.3
     - 17.7
     - 17.7
     - 20.2
     - Vref/8 less the terms above

The project's rows threshold_shift (15 mV at every corner), threshold_shift_mismatch (40 mV in each of five fixed-seed samples, whose figure already holds that sample's comparator offsets) and input_tracking (10 mV at every corner) hold the budget in CI. In the CI run on c6cde76 the five samples read 10.0 to 20.0 mV and input_tracking 3.0 to 5.5 mV.

The thresholds testbench runs with trtol of 14 and a 5 ns step limit but without the charge tolerance of 0.1 pC that the trim procedure uses: with 2 um / 4 um gates that tolerance put the thresholds 10 to 30 mV outward at ss_cold and one beyond the end of its search, while the tighter options held every one within 10 mV (doc/run_time.rst).

Earlier designs
---------------

Release 0.1 fired the comparators after p1d, and the bottom plates' turn-off put the outer thresholds 22 mV outward at tt and 33 mV at ff_cold in the thresholds testbench. The comparators of Release 0.3 took their gates straight from the input pins, and behind 50 ohm the thresholds testbench held every threshold within 4 mV (CI run on commit e7dbfbb). Behind 200 ohm the thresholds testbench at ff_cold put the thresholds at +-5Vref/8 more than 30 mV outward and those at +-3Vref/8 20 to 30 mV (commit ee01f56 with the testbed at 200 ohm). subadc_kickback_tb, on a copy that includes that comparator's netlist, reads the outer threshold beyond the end of its 32 mV search at tt and ff_cold, the inner one 7.8 and 12.4 mV outward, and the input pins pulled 20 and 27 mV apart within 0.5 ns of the clock edge, against 2.8 and 3.3 mV with the held inputs (doc/failures.rst). Release 0.4 held the inputs behind minimum-length gates, whose 5 ns time constant at ss_cold moved the effective threshold about 25 mV outward on a moving input, which the thresholds testbench, on a still input, did not see.
