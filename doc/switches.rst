Switch on-resistance at ss_cold
===============================

Every switch was swept over its signal range at ss_cold (ss, 1.14 V, -40 C) before the switches were sized, because the review left open whether transmission gates of L = 0.3 to 0.5 um conduct near 0.6 V at the slow corner. The deck is benches/cells/switch_ron_tb.sp. Each device has its gate at vdd (NMOS) or 0 V (PMOS), its bulk at its rail and 1 mV across it. The figures come from the schematic.

.. list-table:: On-resistance in ohm, ss_cold, 1.14 V
   :header-rows: 1

   * - Signal (V)
     - NMOS W 2 / L 0.13
     - Gate L 0.3 (NMOS 2, PMOS 4)
     - Gate L 0.5 (NMOS 2, PMOS 4)
     - PMOS W 2 / L 0.13
   * - 0.30
     - 998
     -
     -
     -
   * - 0.35
     - 1360
     - 1101
     - 1396
     -
   * - 0.40
     - 2001
     - 1378
     - 1682
     -
   * - 0.45
     - 3304
     - 1819
     - 2111
     -
   * - 0.50
     -
     - 2567
     - 2773
     -
   * - 0.55
     -
     - 3771
     - 3711
     -
   * - 0.60
     -
     - 5174
     - 4848
     -
   * - 0.65
     -
     - 5622
     - 5829
     -
   * - 0.70
     -
     - 4540
     - 5807
     -
   * - 0.75
     -
     - 3403
     - 4800
     - 4614
   * - 0.80
     -
     - 2668
     - 3868
     - 3275
   * - 0.85
     -
     - 2189
     - 3220
     - 2517
   * - 0.90
     -
     -
     -
     - 2044

The transmission gates conduct over the whole 0.35 to 0.85 V range at ss_cold, so there is no dead band, but they peak at about 5.6 kohm near 0.65 V with these widths. L = 0.5 um is only slightly better at 0.6 V and worse elsewhere, so the gates in the signal path use L = 0.3 um. At tt the worst gate is 2.5 kohm (L 0.3) and 3.4 kohm (L 0.5).

The sizes follow from these figures. The Cf switch (NMOS 2 um, PMOS 4 um, L 0.3 um) is about 5.6 kohm at worst against 250 fF, a time constant of 1.4 ns that sits inside the feedback loop and is small against the 9 ns loop time constant. The top-plate NMOS switch at 0.35 V is 4 um wide, about 0.7 kohm. The bootstrapped input switch keeps Vgs near vdd and stays under 167 ohm at ss_cold over 0.35 to 0.85 V (bootsw testbench run with the ss_cold header, schematic).
