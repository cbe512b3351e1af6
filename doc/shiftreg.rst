Shift register
==============

figtox_shiftreg contains 64 figtox_dff_1 in series, stage0 at D to stage63 at Q, all cleared by RESET_B. The clock enters at the Q end and runs against the data. Four figtox_buf_4 in series (clock_buffer3 to clock_buffer0) each drive a group of 16 stages and the next buffer, so every group is clocked before the group that feeds it and the skew between groups adds to the hold margin. RESET_B reaches each group through a figtox_buf_4 of its own (reset_buffer3 to reset_buffer0), because the pin alone, driving all 64 clears (about 740 fF of gate load), left the recovery check of the slow corner 0.36 ns short.

The Verilog, block/shiftreg/shiftreg.v, is written by ``python -m figtox.shiftreg.chain write`` (64 stages, groups of 16, figtox_buf_4), and tests/test_shiftreg.py checks that the committed file is that output. Its schematic is written from the cells' schematics by ``python -m figtox.routed.blocknet --netlist block/shiftreg/shiftreg.v --out build/shiftreg_schematic.spice``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - CLK
     - in
     - shift clock, into clock_buffer3
   * - D
     - in
     - serial data into stage0
   * - RESET_B
     - in
     - asynchronous clear of every stage, active low
   * - Q
     - out
     - stage63
   * - VDD, VSS
     - supply
     -

Clock groups
------------

``python -m figtox.shiftreg.chain margins --lib LIB`` walks the clock from CLK through the buffers with the tables of a Liberty file, taking each buffer's load as the input capacitance of its 16 stages and of the next buffer, and wiring as zero. It then checks every stage against the one that feeds it, with the smaller of the rising and falling clock-to-Q delays for hold and the larger for setup, at a period of 5 ns. Inside a group, launch and capture share one clock net. Across a group boundary the launching stage is clocked one buffer delay after the capturing stage, which adds to its hold slack and takes from its setup slack. The committed Liberty files give the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
   * - clock arrival at clock[3] (ns)
     - 0.219
     - 0.322
     - 0.164
   * - clock arrival at clock[0] (ns)
     - 0.984
     - 1.454
     - 0.728
   * - clock slew at clock[0] (ns)
     - 0.130
     - 0.196
     - 0.094
   * - clock to Q into the next stage (ns)
     - 0.339 to 0.343
     - 0.513 to 0.518
     - 0.247 to 0.251
   * - hold time of D (ns)
     - 0.040
     - 0.055
     - 0.033
   * - least hold slack, stage0 to stage1 (ns)
     - 0.299
     - 0.458
     - 0.214
   * - setup time of D (ns)
     - 0.096
     - 0.158
     - 0.070
   * - least setup slack, stage31 to stage32 (ns)
     - 4.304
     - 3.944
     - 4.490

The hold margin is thinnest at the fast corner. A skew of that size between two neighbouring stages would need far more wire than a row of 16 stages (223 um). Groups of 16 on figtox_buf_4 keep the insertion delay under a fifth of the period, so D can be driven from a source that shares CLK, and the clock edge near 0.13 ns at the typical corner, with four buffers. Smaller groups give sharper edges at a longer insertion delay, and figtox_buf_1 gives slower edges at every group size.

Layout
------

The chain is placed and routed by block/flow.tcl, as the library manual describes under Routed designs. The flow builds no clock tree for it (CLOCK_TREE = 0), and DONT_TOUCH names the clock buffers and the clock nets, so the buffer chain stays as written. Its constraints (block/shiftreg/shiftreg.sdc) set a 200 MHz clock on CLK with 0.1 ns of uncertainty, move D 3.5 ns and release RESET_B 3 ns after a clock edge, as the bench does, and load Q with 20 fF.

.. list-table::
   :header-rows: 1

   * - Figure of the routed block
     - Value
   * - Die
     - 110.40 x 111.72 um, the guard rings included
   * - Core
     - 101.76 x 99.96 um, 17 rows of 212 sites
   * - Logic cells
     - 64 dff, 8 buf_4 (5464 um2)
   * - Fills
     - 36 figtox_fill_1, 816 figtox_fill_2 (34 of them at row ends)
   * - Utilisation
     - 54%
   * - Antenna violations
     - 0 nets

These figures come from the flow of the CI run named under Results.

Bench
-----

benches/shiftreg.sp clears the chain, then clocks an 80-bit pattern through it at 200 MHz. The pattern is the first 80 bits of the x^7 + x^6 + 1 sequence from the all-ones seed, complemented so that its first bit is a 1 and differs from the cleared chain. It holds runs of one and two bits of both values, and longer runs of up to six ones and up to five zeros.

.. list-table::
   :header-rows: 1

   * - Signal
     - Timing
   * - RESET_B
     - low from the start, released at 3 ns
   * - CLK
     - rising edges at 5 ns and every 5 ns after, 0.1 ns long
   * - D
     - bit k from 3.5 ns after clock edge k - 1 to 3.5 ns after edge k
   * - Q
     - read 0.5 ns before edges 64 to 143 (324.5 to 719.5 ns)

The clock reaches stage0 last, about 1 ns after CLK, so D changes 3.5 ns after an edge of CLK, near the middle of stage0's period. On the schematic this is 1.85 to 2.65 ns after stage0's own edge over the three corners and 2.35 to 3.15 ns before its next one.

``python -m figtox.shiftreg.bench shiftreg.txt --vdd VDD`` reads the wrdata file of Q, interpolates it at the 80 sample times, and counts as errors the bits that are not within 10% of the rail that the pattern gives. A missing file, a file with other columns or values that cannot be read, and a file that ends before the last sample all fail the run. tests/test_shiftreg.py runs the bench on a chain of XSPICE flip-flops, where 64 stages give no error and 63 stages count each change of level in the pattern.

Solver
~~~~~~

The bench runs with KLU and Gear's integration method and saves only Q. The time step is capped at 100 ps, and the run ends at 720 ns. With the trapezoidal rule the deck ran through on the schematic and on the netlist of extracted cells, but on the extracted routed chain ngspice stopped with a time step too small on node G of stage27 (the foot of its master latch) at 365.9 ns at the typical corner and 251.0 ns at the fast corner. The decoder bench met the same stop, and Gear's method carried it through at every corner. The run times below were measured with the trapezoidal rule, and Gear's method takes about a third more.

Looser settings stop on the same node. On the extracted chain of commit ae9c6f0 at the fast corner, the trapezoidal rule with xmu=0.49 stopped at 288.1 ns, Gear's method with trtol=14 at 405.4 ns, and Gear's method with chgtol=1e-13 at 48.5 ns, each with a time step too small on node G of stage27. Over the first 100 ns, trtol=14 and reltol=2e-3 had each cut the run time by about 15%, and abstol=1e-10 and itl4=30 had saved nothing. The bench therefore keeps Gear's method at ngspice's default tolerances.

Results
-------

The figures below come from ``signoff run signoff/shiftreg.toml`` in ``bash .ci/run`` on a clean clone of commit c43d068 (2026-12-20, on 8 cores shared with other work). Signoff extracted build/block/shiftreg/6_final.gds, the guard rings included, with its wiring capacitance (1321 fF) and no resistance, and ran benches/shiftreg.sp on it at each corner. The run passed every check. DRC found no violation and LVS matched 1824 devices and 6 ports. The slacks are those that the flow printed in the same run, for the 200 MHz clock on CLK with 0.1 ns of uncertainty and wiring estimated from the global routes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
     - Limit
   * - shiftreg.errors
     - 0
     - 0
     - 0
     - 0
   * - Setup slack (ns)
     - 1.571
     - 1.379
     - 1.666
     - at least 0
   * - Hold slack (ns)
     - 0.187
     - 0.346
     - 0.102
     - at least 0

The hold slack of the fast corner is the least, as the clock groups above lead one to expect. It lies 0.11 ns below the Liberty margin because of the wiring and the clock uncertainty.
