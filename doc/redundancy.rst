Sub-ADC redundancy budget
=========================

The sub-ADC may err by up to Vref/8 = 62.5 mV (input-referred, differential) at each threshold before the residue leaves the back end's range. The comparators fire on cmp, which rises with p1a at the sampling instant, and decide within 1.5 ns; the bottom-plate switches open on p1d 1.4 to 2.7 ns after cmp, so their turn-off kick no longer reaches the decision. Every figure below is from the schematic.

.. list-table:: Budget against Vref/8
   :header-rows: 1
   :widths: 30 14 56

   * - Term
     - Figure
     - Source
   * - Worst threshold shift in the stage: ladder, kickback, bottom-plate turn-off and systematic comparator offset
     - 4 mV
     - thresholds testbench at tt, ss_hot, ss_cold and ff_cold with four bisection tests, the far end of a 4 mV bracket (CI run on commit e7dbfbb); 8 mV at the crossed corners ss with bcs passives and ff with wcs passives, 6 mV at sf and fs at 1.26 V and -40 C (run with a 6 mV bracket). CI now runs three tests, whose 10 mV bracket bounds the shift at 10 mV at every corner
   * - Comparator offset, 3 sigma
     - 21.7 mV
     - strongarm_offset_tb, 16 instances of an outer comparator on tt mismatch (sigma 7.25 mV); inner comparators 13.5 mV
   * - Aperture, full-scale 2.5 MHz input (7.9 mV/ns)
     - 3.6 mV
     - estimate: cmp 0.05 to 0.09 ns after p1a plus the comparator's own sampling point 0.18 to 0.37 ns after cmp, from a clock bench that is not committed
   * - Amplifier offset, input-referred
     - 1.7 mV
     - offset testbench, worst of five fixed-seed mismatch samples at tt (0.0004 mV without mismatch)
   * - Total
     - 31 mV
     - half of Vref/8, or 37 mV with the shift at its 10 mV bound; comparator noise is not measured and is left to the margin

Before the comparator clock was moved, the same thresholds testbench read the outer thresholds 22 mV outward at tt and 33 mV at ff_cold, which with the other terms exceeded Vref/8. The project's rows threshold_shift (15 mV at every corner) and threshold_shift_mismatch (40 mV in each of five fixed-seed samples, whose figure already holds that sample's comparator offsets) hold the budget in CI.
