Sub-ADC redundancy budget
=========================

The sub-ADC may err by up to Vref/8 = 62.5 mV (input-referred, differential) at each threshold before the residue leaves the back end's range. Each comparator decides on its own held copy of inp, inn and its two ladder taps, 50 fF each behind a transmission gate that opens as cmp rises. cmp rises with p1a at the sampling instant, and the comparators decide within about 1 ns; the bottom-plate switches open on p1d 1.4 to 2.7 ns after cmp. The input pairs' gate charge therefore no longer reaches the input source, and neither does the bottom plates' turn-off reach a decision. The budget holds for a source impedance of up to 200 ohm per input, the largest that the datasheet names, which the testbed and the core testbench use.

Stage figures are from the schematic sub-ADC with the extracted core, run with signoff sim on the circuit of commit 520d270. Block figures are from the schematic cells of that commit, run with ngspice on the testbenches in benches/cells at tt, and at the other corners on copies with that corner's model header.

.. list-table:: Budget against Vref/8, 200 ohm per input
   :header-rows: 1
   :widths: 30 14 56

   * - Term
     - Figure
     - Source
   * - Worst threshold shift in the stage: ladder, kickback, bottom-plate turn-off and systematic comparator offset
     - 10 mV
     - thresholds testbench at tt, ss_hot, ss_cold and ff_cold (stage): every threshold lies in the 10 mV bracket inward of its ideal value, so the figure is a bound (9.995 to 9.996 mV). In subadc_kickback_tb (block, ladder and six comparators on one 200 ohm source) the outer threshold lies 1.7 mV inward at tt and 1.8 mV at ff_cold, and the inner one 0.3 and 0.4 mV; the ladder accounts for 1.1 and 0.2 mV of that at tt (subadc_tb)
   * - Comparator offset, 3 sigma
     - 24.7 mV
     - strongarm_offset_tb (block), 32 instances of an outer comparator on tt mismatch, 16 with the testbench's seed 1 and 16 with seed 2 in a copy (sigma 8.8 and 7.7 mV, pooled 8.2 mV); inner comparators 16.9 mV (sigma 4.5 and 6.6 mV). The comparator of commit ee01f56 gives 22.7 and 12.7 mV with the same two seeds
   * - Aperture, full-scale 2.5 MHz input (7.9 mV/ns)
     - 4.5 mV
     - the comparator decides on the input 0.28 to 0.62 ns before cmp's edge crosses half the supply (strongarm_aperture_tb at tt, ss_hot, ss_cold and ff_cold, block: 0.39, 0.50, 0.62 and 0.28 ns), because the held input lags the pin through the gate and 50 fF; cmp follows p1a by 0.07 ns at tt (clkgen_tb, block) and by 0.05 to 0.09 ns over the corners (earlier clock testbench, not committed). The lag of the MDAC's own bottom-plate path is not measured
   * - Amplifier offset, input-referred
     - 2.4 mV
     - offset testbench (stage), worst of five fixed-seed mismatch samples at tt, 2.36 mV in sample 2 (0.009 mV without mismatch)
   * - Total
     - 42 mV
     - with the shift at its 10 mV bound; comparator noise is not measured and is left to the margin (the held capacitors alone give about 0.7 mV rms over the four gates at 125 C, computed from kT/C)

The project's rows threshold_shift (15 mV at every corner) and threshold_shift_mismatch (40 mV in each of five fixed-seed samples, whose figure already holds that sample's comparator offsets) hold the budget in CI. On the five samples at tt the thresholds testbench reads 9.995 to 19.995 mV.

Two earlier designs exceeded the budget. Release 0.1 fired the comparators after p1d, and the bottom plates' turn-off put the outer thresholds 22 mV outward at tt and 33 mV at ff_cold in the same thresholds testbench. The comparators of Release 0.3 took their gates straight from the input pins, and behind 50 ohm the thresholds testbench with four bisection tests held every threshold within 4 mV (CI run on commit e7dbfbb). Behind 200 ohm the thresholds testbench at ff_cold put the thresholds at +-5Vref/8 more than 30 mV outward, outside its bisection range, and those at +-3Vref/8 20 to 30 mV (commit ee01f56 with the testbed at 200 ohm). subadc_kickback_tb, on a copy that includes that comparator's netlist, reads the outer threshold beyond the end of its 32 mV search at tt and ff_cold, the inner one 7.8 and 12.4 mV outward, and the input pins pulled 20 and 27 mV apart within 0.5 ns of the clock edge, against 2.8 and 3.3 mV with the held inputs (doc/failures.rst).
