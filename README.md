# lonmdac

lonmdac is a hard macro for IHP SG13G2: the 2.5-bit first stage of a 10-bit, 5 MS/s pipelined ADC, built from sg13_lv devices for 1.14 to 1.26 V and -40 to 125 C. Each 200 ns conversion samples a 1.0 Vpp differential input on a bottom-plate-sampled flip-around MDAC in ph1, resolves one of seven levels with six StrongARM comparators at the end of ph1, and amplifies the residue by four in ph2, ready for the next stage at the falling edge of ph2. Redundancy of Vref/8 absorbs comparator offset, so only the MDAC needs 10-bit accuracy. A 5-bit capacitor array on the feedback capacitor trims the interstage gain in production. The stage sleeps between bursts, and its first conversion after wake-up is valid.

Release 0.1 is the whole stage at transistor level, converting at the typical corner. No block is drawn yet and the error model and the digital correction logic are not built.

## Block diagram

```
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
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | in | input, 1.0 Vpp differential about 0.6 V |
| outp, outn | out | residue, valid at the falling edge of ph2; drives 0.5 pF per side and the next stage's comparators |
| vrefp, vrefn, vcm | in | references of 0.85, 0.35 and 0.6 V from 25 ohm; Vref is vrefp - vrefn at the pins |
| ph1, ph2 | in | two-phase non-overlapping clock, 5 MHz, 95 ns high, 2.5 ns apart |
| pd | in | power-down, active high; the release is taken at a ph2 rising edge and the clocks restart at the next ph1 rising edge |
| trim[4:0] | in | feedback trim code (pins trim0 to trim4), 16 nominal |
| test, force[5:0] | in | with test high, force[5:0] (thermometer) replaces the comparator decisions |
| d[5:0] | out | decisions (thermometer, pins d0 to d5), valid from 5 ns after ph2 rises to the end of ph2 |

The code is D = (number of ones in d) - 3 and the residue is R = 4 Vin - D Vref.
