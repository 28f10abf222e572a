Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, each hunting one kind of fault across the whole design: ordinary operation, limits and mode changes, and the budgets. Every finding below was worked as a concrete case with numbers, and the plan was fixed before the circuits were drawn. A second reading of the plan and the specification added the cases R2-1 to R2-4; none of them was simulated when it was found.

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
     - conv prints the pin Vref and the error of every point (PLACEHOLDER).
   * - DR2
     - The outer segments reach +-Vref at full scale, so the residue needs the whole 0.35 to 0.85 V output range and has no overrange margin.
     - serious
     - The signal table was corrected and the test points stop at +-0.98 Vref.
     - conv points at +-0.98 Vref (PLACEHOLDER).
   * - DR3
     - The CMFB cannot be precharged in power-down, because its operating charge needs bias current. A stand-in misses by 0.1 to 0.5 V and takes 6 to 13 periods to refresh away.
     - fatal
     - In the first ph1 after a release (init high) the outputs are reset to vcm and the control plate to the replica.
     - wake starts asleep from the operating point and prints the output common mode of every conversion (PLACEHOLDER).
   * - DR4
     - A release just before a ph1 edge left the bias 43 of 92 ns to settle, a 12 mV error at ss_hot.
     - serious
     - The release is sampled on a ph2 rising edge and the clocks start at the next ph1 rising edge, so the first sampling instant comes at least 197 ns after the release.
     - wake releases 1 ns after and 2 ns before a ph2 edge and 1 ns before a ph1 edge (PLACEHOLDER).
   * - DR5
     - In power-down, leakage of the long first-stage sinks pulls the PMOS common-source gates to about 0.1 V and turns the output devices on.
     - serious
     - In power-down the first-stage outputs go to vdd, every bias gate goes to its rail and the outputs are left unclamped.
     - pd at every corner, -40 and 125 C, printing each pin's current (PLACEHOLDER).
   * - DR6
     - A 60 degree loop rings and needs 8.6 rather than 6.2 time constants, so a single-pole budget misses settling by 0.4 mV.
     - serious
     - The OTA is designed for 70 degrees at every corner and 80 MHz unity-gain frequency at ss_hot; the model's settling is second-order.
     - settle and loop at ss_hot (PLACEHOLDER); the sweep of settling error against phase margin is not run yet.
   * - DR7
     - The OTA load first left out the trim array, the CMFB and the capacitor corner: 1.2 pF rather than 0.9 pF per side, about 53 degrees with gm2 = 0.5 mS.
     - serious
     - Budget of 1.2 pF, gm2 of at least 0.7 mS, and a trim array that loads each output by 20 fF through its divider.
     - loop with the CMFB in place at trim codes 0, 16 and 31 (PLACEHOLDER).
   * - DR8
     - Opening the Cf, DAC and trim switches on the same edge on which the next stage samples leaves the output open-loop for a moment and injects about 5 mV that follows the residue's sign.
     - serious
     - ph2d, falling about 1 ns after ph2, drives the Cf, DAC and trim switches.
     - conv and settle read the residue on the next stage's load capacitors. The skew of the load switch by 0.3 ns each way is not run yet.
   * - DR9
     - With ph2 frozen for AC analysis, the summing nodes, the trim divider and the CMFB control node see only capacitors, so the operating point of the loop deck was undefined.
     - serious
     - These nodes are held at their end-of-ph2 transient values through 1 Tohm, and the deck prints DC and transient common modes side by side.
     - loop (PLACEHOLDER).
   * - DR10
     - With a 1 us supply ramp, a current read 500 ns after the start of the ramp sees vdd of about 0.6 V.
     - minor
     - The 500 ns are counted from vdd reaching its final value.
     - start (PLACEHOLDER); the 100 us ramp on the bias cell alone is not run yet.
   * - DR11
     - The CI time rested on an unmeasured cost of one conversion.
     - minor
     - Four corners, and one conv run at ss_cold timed first.
     - the README's run table records the CPU time of each bench (PLACEHOLDER).
