Crossed corners
===============

The locked corners cross process, supply and temperature one way only. Each block's shortest stage testbench was run once, outside CI, at the crossings that the specification's ranges allow: sf and fs at 1.14 V and 125 C and at 1.26 V and -40 C, ss MOS with bcs passives (1.14 V, -40 C) and ff MOS with wcs passives (1.26 V, 125 C). The configuration is benches/crossed/crossed.toml, and `make -k -j8 crossed` runs it. The first table comes from that run with the core extracted, made before the testbenches gained their 0.1 fF cshunt.

.. list-table:: Stage testbenches at the crossed corners (extracted core)
   :header-rows: 1

   * - Corner
     - Bias current (uA)
     - Offset (mV, input-referred)
     - Output common mode (mV from vcm)
     - Power-down current at 125 C (uA)
     - Phase margin, differential / common mode (deg)
     - Settling error (mV)
   * - sf, 1.14 V, 125 C
     - 13.3
     - 0.017
     - +2 to +4
     - 1.36
     - 71.1 / 79.7
     - 0.005
   * - fs, 1.14 V, 125 C
     - 12.8
     - 0.018
     - +9 to +10
     - 2.11
     - 71.3 / 79.5
     - 0.010
   * - sf, 1.26 V, -40 C
     - 8.8
     - 0.013
     - -23 to -17
     - 1.44
     - 71.7 / 77.0
     - 0.001
   * - fs, 1.26 V, -40 C
     - 8.4
     - 0.014
     - -19 to -13
     - 2.19
     - 72.1 / 77.5
     - 0.006
   * - ss, bcs, 1.14 V, -40 C
     - 9.0
     - 0.014
     - -12 to -8
     - 0.51
     - 66.0 / 74.5
     - 0.008
   * - ff, wcs, 1.26 V, 125 C
     - 12.3
     - 0.016
     - -3 to 0
     - 4.80
     - 74.5 / 82.4
     - 0.004

Every row holds at every crossing. The bias current comes closest to its window at sf and 125 C (13.3 against 15 uA), and the phase margin is lowest with slow MOS and bcs passives (66 degrees). The start-up ratio is 1.000 everywhere.

The bootstrapped switch's stress testbench and the thresholds testbench were run at the same crossings on the schematic while those cells were redesigned. The stress ratio is 0.997 to 1.000 at every crossing; with ss MOS and bcs passives it first read 1.006, because the falling bottom plate coupled into the pull-down gate and took it to -0.05 V, and doubling that gate's driver mended it. The worst threshold shift is 4 mV at sf and fs at 1.14 V and 125 C, 8 mV with ss MOS and bcs passives and with ff MOS and wcs passives (both at -40 C in that run), and 6 mV at sf and fs at 1.26 V and -40 C, where the first runs stopped with a time step too small and were repeated with a wider first bisection step. Those runs used the four-test thresholds testbench before the testbed gained its time-step grid (doc/failures.rst). conv was not run at the crossings.
