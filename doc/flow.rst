Digital side
============

The stage's digital side is the module lonmdac_logic in rtl/, written in synthesisable SystemVerilog and clocked at 5 MHz. It counts the ones of the comparator decisions d[5:0] into the stage code, delays that code by the back end's latency and adds the back end's word, so that dout = 128 (D + 3) + B, and it decodes a forced level into the thermometer that the stage's test pins take. Every register is cleared asynchronously by reset_n, and every output reads zero during reset.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Direction
     - Width
     - Description
   * - clock
     - in
     - 1
     - 5 MHz; its rising edge falls in ph2, while d[5:0] is valid
   * - reset_n
     - in
     - 1
     - active-low reset, asynchronous; release it away from a rising clock edge
   * - d
     - in
     - 6
     - the stage's decisions, thermometer, d[0] the lowest threshold
   * - back_end
     - in
     - 8
     - word B of the back end, LATENCY clocks after the sample's d
   * - test_mode
     - in
     - 1
     - requests forced decisions
   * - force_code
     - in
     - 3
     - forced level D + 3, 0 to 6; 7 gives six ones
   * - test
     - out
     - 1
     - to the stage's test pin, registered test_mode
   * - forced
     - out
     - 6
     - to the stage's force[5:0] pins, thermometer of force_code, zero while test_mode is low
   * - code
     - out
     - 3
     - D + 3 of the last sample
   * - dout
     - out
     - 10
     - corrected output word, 0 to 1023

Each DAC unit of the stage is switched by its own comparator, so the residue follows the number of ones in d even when d has a bubble (110100 is level 3). The encoder therefore counts ones; a priority encoder of the highest one would read such a sample one level high. The parameter LATENCY (default 4) sets the delay of the code; values below one stop elaboration.

Verification
------------

The logic testbench (benches/logic/lonmdac_logic_tb.sv, run by lonmdac/logic.py under Icarus Verilog) first holds reset with unknown and then random inputs, releases it and counts every output bit that is unknown or floating from the first reset on (logic.unknown_outputs). It then applies tests/cases/logic_vectors.txt, which lonmdac/vectors.py writes from the error model: a coherent sine with a reset in the middle, a ramp with one comparator offset 0.15 V beyond the redundancy so that d carries bubbles, and every force code in test mode. Each output is compared with the model's value after the latency (logic.failures). The planted fault tests/faults/bubble_correction.patch replaces the ones count with a priority encoder, and the testbench reads 14 failures with it.

Flow
----

flow/run.sh runs the kit's stock OpenROAD flow scripts on lonmdac_logic with PLATFORM = ihp-sg13g2, from a clean start on two threads, with its work area under the run folder. Synthesis reads the SystemVerilog through the slang front end built into yosys. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the standard-cell library together, with a hold margin of 0.1 ns. The slow library lies below the 1.14 V supply minimum, so its setup figures are pessimistic. The constraints (flow/constraint.sdc) hold a 200 ns clock, 5% early and late derates, and port delays counted from the mean clock arrival at the registers, which exists only once the clock tree is built, so timing is repaired again after clock tree synthesis with the constraints read again. Clock tree clusters hold at most eight sinks, because the Liberty fanout limit of 8 binds the tree too. Routing tracks follow the cell grid (0.48 um by 0.42 um on Metal1 to Metal5), and fill uses no decap cells.

After the flow the script times the final database with the flow's extracted parasitics in two OpenROAD sessions, each with one corner's Liberty loaded alone, because one session with both corners mixes their clock latencies. flow.violations adds the detailed router's DRC count, the nets that fail the antenna check after routing, and the max slew, max capacitance and max fanout violations of the final report. flow.setup_slack_ns and flow.hold_slack_ns are the worst over both corners. A failed step, a missing report or an unreadable count stops the script without printing a figure. The platform's KLayout deck is not part of the figure; run once by hand it reported only chip-level density and coverage rules.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Result (signoff sim of the flow bench on commit 3aa9bfe)
   * - Cells
     - 146 without fill (85 after synthesis, 29 flip-flops)
   * - Core area
     - 6439 um2 (die 116.8 um square), 40% utilisation
   * - Violations
     - 0 (routing DRC 0, antenna 0, slew 0, capacitance 0, fanout 0)
   * - Setup slack
     - 158.413 ns (slow corner)
   * - Hold slack
     - 0.107 ns (fast corner)
   * - Run time
     - 75 s wall on two threads, 95 s CPU
