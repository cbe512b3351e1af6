Shift register
==============

figtox_shiftreg contains 64 figtox_dff_1 in series, stage0 at D to stage63 at Q, all cleared by RESET_B. The clock enters at the Q end and runs against the data. Four figtox_buf_4 in series (clock_buffer3 to clock_buffer0) each drive a group of 16 stages and the next buffer, so every group is clocked before the group that feeds it and the skew between groups adds to the hold margin. RESET_B reaches each group through a figtox_buf_4 of its own (reset_buffer3 to reset_buffer0). With RESET_B driving all 64 clears directly (about 740 fF of gate load), the routed chain failed its recovery check at the slow corner by 0.36 ns.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - CLK
     - input
     - clock, into clock_buffer3
   * - D
     - input
     - serial data into stage0
   * - RESET_B
     - input
     - asynchronous clear of every stage, active low
   * - Q
     - output
     - stage63
   * - VDD, VSS
     - supply
     -

The Verilog, block/shiftreg/shiftreg.v, is written by ``python -m figtox.shiftreg.chain write`` (64 stages, groups of 16, figtox_buf_4), and tests/test_shiftreg.py checks that the committed file is that output. Its schematic is written from the cells' schematics by ``python -m figtox.routed.blocknet --netlist block/shiftreg/shiftreg.v --out build/shiftreg_schematic.spice``.

Clock groups
------------

``python -m figtox.shiftreg.chain margins`` walks the clock from CLK through the buffers with the tables of lib/figtox_typ_3p3V_25C.lib, taking each buffer's load as the input capacitance of its 16 stages and of the next buffer, and wiring as zero. It then checks every stage against the one that feeds it, with the smaller of the rising and falling clock-to-Q delays for hold and the larger for setup.

.. list-table::
   :header-rows: 1

   * - Clock net
     - Stages
     - Arrival after CLK (ns)
     - Slew (ns)
   * - clock[3]
     - 48 to 63
     - 0.219
     - 0.137
   * - clock[2]
     - 32 to 47
     - 0.475
     - 0.137
   * - clock[1]
     - 16 to 31
     - 0.732
     - 0.137
   * - clock[0]
     - 0 to 15
     - 0.984
     - 0.130

Inside a group, launch and capture share one clock net, and the least hold slack is 0.299 ns (clock to Q at least 0.339 ns against a hold time of 0.040 ns). A skew of that size between two neighbouring stages would need far more wire than a row of 16 stages (223 um). Across a group boundary the launching stage is clocked one buffer delay (0.257 ns) after the capturing stage, so its hold slack grows by that delay and the least setup slack at 200 MHz is 4.304 ns (stage31 to stage32, 0.343 ns clock to Q and 0.096 ns setup).

Every layout below meets hold and setup. Each was written with ``python -m figtox.shiftreg.chain write --group G --buffer B --out build/chain/gGB.v`` and checked with ``python -m figtox.shiftreg.chain margins --netlist build/chain/gGB.v``.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Group
     - Insertion at stage0 (ns)
     - Clock slew at stage0 (ns)
     - Least hold slack (ns)
     - Least setup slack (ns)
   * - figtox_buf_4
     - 4
     - 2.667
     - 0.053
     - 0.299
     - 4.399
   * - figtox_buf_4
     - 8
     - 1.575
     - 0.078
     - 0.299
     - 4.365
   * - figtox_buf_4
     - 16
     - 0.984
     - 0.130
     - 0.299
     - 4.304
   * - figtox_buf_4
     - 32
     - 0.654
     - 0.239
     - 0.304
     - 4.187
   * - figtox_buf_1
     - 8
     - 2.223
     - 0.235
     - 0.304
     - 4.256
   * - figtox_buf_1
     - 16
     - 1.778
     - 0.459
     - 0.313
     - 4.045

Groups of 16 on figtox_buf_4 are used. They keep the insertion delay under a fifth of the period, so D can be driven from a source that shares CLK, and the clock edge at 0.13 ns, with four buffers. Smaller groups give sharper edges at a longer insertion delay, and figtox_buf_1 gives slower edges at every size.

At the typical corner the schematic's clock arrives 0.04 ns (clock[3]) to 0.15 ns (clock[0]) later than the tables give. The arrivals below are 50% crossings after the second rising edge of CLK, and stage0's clock to Q is taken at the first edge, where it captures the first 1 of the pattern. They come from the command below, with HALF set to half the corner's supply (1.65, 1.5 and 1.8 V).

::

   python -m figtox.ci.benchtime benches/shiftreg.sp --netlist build/shiftreg_schematic.spice \
     --corner CORNER --tran "10p 22n 0 100p" --work build/timing/arrival_CORNER \
     --line "save v(clk) v(xdut.clock[3]) v(xdut.clock[0]) v(xdut.chain[0]) v(xdut.chain[62])" \
     --after "meas tran clock3 trig v(clk) val=HALF rise=2 targ v(xdut.clock[3]) val=HALF rise=2" \
     --after "meas tran clock0 trig v(clk) val=HALF rise=2 targ v(xdut.clock[0]) val=HALF rise=2" \
     --after "meas tran stage0 trig v(xdut.clock[0]) val=HALF rise=1 targ v(xdut.chain[0]) val=HALF rise=1"

.. list-table::
   :header-rows: 1

   * - Corner
     - clock[3] (ns)
     - clock[0] (ns)
     - stage0 clock to Q, rising (ns)
   * - typ_3p3V_25C
     - 0.254
     - 1.132
     - 0.406
   * - slow_3p0V_125C
     - 0.356
     - 1.654
     - 0.600
   * - fast_3p6V_m40C
     - 0.197
     - 0.851
     - 0.291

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

D changes 3.5 ns after an edge of CLK, which is 1.85 to 2.65 ns after stage0's own edge over the three corners and 2.35 to 3.15 ns before its next one. ``python -m figtox.shiftreg.bench`` reads the wrdata file of Q, interpolates it at the 80 sample times, and counts as errors the bits that are not within 10% of the rail that the pattern gives. A missing file, a file with other columns or values that cannot be read, and a file that ends before the last sample all fail the run. tests/test_shiftreg.py runs the bench on a chain of XSPICE flip-flops, where 64 stages give no error and 63 stages count each change of level in the pattern.

The bench runs with KLU and Gear's integration method and saves only Q. The time step is capped at 100 ps, and the run ends at 720 ns. With the trapezoidal rule the deck ran through on the schematic and on the netlist of extracted cells, but on the extracted routed chain ngspice stopped with a time step too small on node G of stage27 (the foot of its master latch) at 365.9 ns at the typical corner and 251.0 ns at the fast corner. The decoder bench met the same stop, and Gear's method carried it through at every corner. The run times below were measured with the trapezoidal rule, and Gear's method takes about a third more.

Looser settings stop on the same node. On the extracted chain of commit ae9c6f0 at the fast corner, the trapezoidal rule with xmu=0.49 stopped at 288.1 ns, Gear's method with trtol=14 at 405.4 ns, and Gear's method with chgtol=1e-13 at 48.5 ns, each with a time step too small on node G of stage27. Over the first 100 ns, trtol=14 and reltol=2e-3 had each cut the run time by about 15%, and abstol=1e-10 and itl4=30 had saved nothing. The bench therefore keeps Gear's method at ngspice's default tolerances.

Results
-------

On the extracted routed chain with its guard rings, ``signoff run signoff/structures.toml`` in the CI run of commit 93eb02f (2026-12-20, on 6 cores) gave shiftreg.errors = 0 at all three corners, and the chain passed DRC, LVS and extraction. The bench took 36, 31 and 39 minutes of wall time at the typical, slow and fast corners. It ran beside the ring oscillator's bench and the characterisation of the library, which runs at a lower priority. signoff starts the benches in the order of the specification's rows, so the chain's bench starts after the decoder's and the array's, about 12 minutes into that run. The CI run of commit ae9c6f0, before the guard rings, had also given 0 errors at every corner.

The hold margin that the chain leans on is thinnest at the fast corner. ``python -m figtox.shiftreg.chain margins --netlist block/shiftreg/shiftreg.v --lib lib/figtox_fast_3p6V_m40C.lib`` reads it from the fast Liberty file, wiring left out, beside the bench's result there.

.. list-table::
   :header-rows: 1

   * - Figure at fast_3p6V_m40C
     - Value
   * - clock to Q of figtox_dff_1 into the next stage
     - 0.247 to 0.250 ns
   * - hold time of D
     - 0.033 ns
   * - least hold slack inside a group (stage0 to stage1)
     - 0.214 ns
   * - least setup slack at 200 MHz (stage31 to stage32, across a group boundary)
     - 4.490 ns
   * - clock arrival at clock[3] and clock[0]
     - 0.164 and 0.728 ns
   * - shiftreg.errors on the extracted routed chain
     - 0

The routed flow's own figure at that corner, with wiring estimated from the global routes and 0.1 ns of clock uncertainty, is a hold slack of 0.110 ns.

Run time
--------

Every run below was made with ngspice-45 on one thread, on a shared machine of 8 cores that other jobs kept loaded with 3 to 15 runnable processes. Rates are simulated nanoseconds per second, of processor time and of wall time. Wall times were longer by up to 1.5 times, so processor time is the measure that is compared. The command of each run is ``python -m figtox.ci.benchtime benches/shiftreg.sp --netlist NETLIST --work build/timing/NAME`` followed by the arguments in the table.

The first set compares solver and step settings over the first 150 ns at the typical corner, on build/shiftreg_schematic.spice.

.. list-table::
   :header-rows: 1

   * - Arguments
     - Time points
     - Iterations
     - Processor time (s)
     - Wall time (s)
     - ns per processor second
     - ns per wall second
   * - ``--no-own-options --tran "10p 150n 0 100p"`` (default solver)
     - 3043
     - 13440
     - 491
     - 676
     - 0.31
     - 0.22
   * - ``--tran "10p 150n 0 100p"`` (KLU)
     - 3043
     - 13440
     - 314
     - 482
     - 0.48
     - 0.31
   * - ``--tran "10p 150n 0 100p" --option cshunt=1e-17``
     - 3042
     - 13464
     - 307
     - 476
     - 0.49
     - 0.32
   * - ``--tran "10p 150n 0 100p" --option method=gear``
     - 4491
     - 17832
     - 408
     - 451
     - 0.37
     - 0.33
   * - ``--tran "100p 150n 0 100p"``
     - 3040
     - 13436
     - 301
     - 347
     - 0.50
     - 0.43
   * - ``--tran "1p 150n 0 100p"``
     - 3042
     - 13418
     - 381
     - 546
     - 0.39
     - 0.27
   * - ``--tran "10p 150n 0 50p"``
     - 3433
     - 13301
     - 311
     - 347
     - 0.48
     - 0.43
   * - ``--tran "10p 150n 0 25p"``
     - 6432
     - 21862
     - 495
     - 502
     - 0.30
     - 0.30
   * - ``--tran "10p 150n 0 100p"`` with ``save v(q)`` taken out of the bench
     - 3043
     - 13440
     - 323
     - 330
     - 0.46
     - 0.45

Time points and iterations do not depend on the load and show the effect of each setting. Processor time does, and the KLU row took 311 to 379 s in four runs. KLU leaves time points and iterations unchanged and cuts factoring and solving from 217 s to 48 s. The default and KLU runs were made side by side, and KLU was 1.56 times faster in all. cshunt=1e-17 changes nothing. Gear integration takes 48% more time points and 33% more iterations. The print step has no effect once the maximum step is given, and the 1 ps run took as long as the KLU run made beside it. A 50 ps maximum step adds 13% more time points but fewer iterations, and costs the same. A 25 ps step costs 60% more. Saving only Q makes little difference in time, but it keeps the process at 142 MB, where saving every node took 401 MB over 150 ns and would take about 1.4 GB over the whole run.

The second set scales the chain over the same 150 ns (``--tran "10p 150n 0 100p"``), with the KLU settings of the bench. The 16- and 32-stage chains were written with ``python -m figtox.shiftreg.chain write --stages N --out build/chain/shiftregN.v`` (one and two groups) and turned into schematics with ``python -m figtox.routed.blocknet``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - MOSFETs
     - Time points
     - Iterations
     - Processor time (s)
     - Wall time (s)
     - Processor time per iteration (ms)
   * - 16 stages
     - 426
     - 2740
     - 10651
     - 57
     - 57
     - 5.4
   * - 32 stages
     - 852
     - 2811
     - 11445
     - 136
     - 137
     - 11.9
   * - 64 stages
     - 1704
     - 3043
     - 13440
     - 311
     - 311
     - 23.1

The three runs were made side by side. An iteration costs 13 to 14 us for each MOSFET at every size, and loading the device equations takes 85% of the run. The PSP models of the thick-oxide devices make each device expensive, so the run time follows the device count. figtox_dff_1 has 26 MOSFETs, which are 98% of the chain's. A flip-flop with 20 would cut the run by about a fifth, and one with 24 by about 7%, if the time points stayed the same.

The extracted chain (build/shiftreg_extracted.spice, written by ``python -m figtox.routed.blocknet --netlist block/shiftreg/shiftreg.v --cells build/extracted --out build/shiftreg_extracted.spice``) took 2537 time points, 11809 iterations and 312 s over the same 150 ns. It needs 17% fewer time points than the schematic, and each iteration costs about 13% more, so the two nearly cancel.

Whole runs
----------

The full bench, with its own settings and the post script, was run once at each corner on the schematic and on the netlist of extracted cells, with ``python -m figtox.ci.benchtime benches/shiftreg.sp --netlist NETLIST --corner CORNER --work build/timing/NAME --post "python -m figtox.shiftreg.bench shiftreg.txt --vdd {vdd}"``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Time points
     - Iterations
     - Processor time (s)
     - Wall time (s)
     - ns per processor second
     - ns per wall second
     - shiftreg.errors
   * - schematic
     - typ_3p3V_25C
     - 14591
     - 68030
     - 1720
     - 2137
     - 0.42
     - 0.34
     - 0
   * - schematic
     - slow_3p0V_125C
     - 10390
     - 51088
     - 1272
     - 1620
     - 0.57
     - 0.44
     - 0
   * - schematic
     - fast_3p6V_m40C
     - 16769
     - 76415
     - 1968
     - 2337
     - 0.37
     - 0.31
     - 0
   * - extracted cells
     - typ_3p3V_25C
     - 12224
     - 62085
     - 1580
     - 1659
     - 0.46
     - 0.43
     - 0
   * - extracted cells
     - fast_3p6V_m40C
     - 14353
     - 69903
     - 1760
     - 1839
     - 0.41
     - 0.39
     - 0
   * - extracted cells
     - slow_3p0V_125C
     - 9701
     - 50767
     - 1426
     - 1502
     - 0.50
     - 0.48
     - 0

The fast corner ran through on both netlists with KLU and the trapezoidal rule, without the stop that the decoder bench meets. The whole typical run on the schematic took the same number of time points per nanosecond as its first 150 ns and 5% more iterations, and each iteration cost more on the loaded machine.

The three corners take 4960 s of processor time on the schematic and 4766 s on the extracted cells, about 80 core-minutes against the 45 that the CI budget holds for this bench. Three runs of 21 to 33 minutes cannot be split evenly over 2 cores. The fast corner runs beside the typical and slow corners in turn, so the bench alone needs about 50 minutes of wall time. The fast corner took 31 minutes of wall time on the extracted cells, more than the 30 minutes that signoff allows a run unless the bench's entry sets a longer time.
