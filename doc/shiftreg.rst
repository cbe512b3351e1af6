Shift register
==============

figtox_shiftreg contains 64 figtox_dff_1 in series, stage0 at D to stage63 at Q, all cleared by RESET_B. The clock enters at the Q end and runs against the data. Four figtox_buf_4 in series (clock_buffer3 to clock_buffer0) each drive a group of 16 stages and the next buffer, so every group is clocked before the group that feeds it and the skew between groups adds to the hold margin. RESET_B reaches each group through a figtox_buf_4 of its own (reset_buffer3 to reset_buffer0), because the pin alone, driving all 64 clears (about 740 fF of gate load), left the recovery check of the slow corner 0.36 ns short. stage63 drives Q through a figtox_buf_16 (driver), which is sized for the pad pin of an analog pad and a 10 pF board load.

The Verilog, block/shiftreg/shiftreg.v, is written by ``python -m figtox.shiftreg.chain write`` (64 stages, groups of 16, figtox_buf_4 for the clock and the clears, figtox_buf_16 on Q), and tests/test_shiftreg.py checks that the committed file is that output. Its schematic is written from the cells' schematics by ``python -m figtox.routed.blocknet --netlist block/shiftreg/shiftreg.v --out build/shiftreg_schematic.spice``.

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
     - stage63, through the pad driver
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
     - 0.983
     - 1.453
     - 0.728
   * - clock slew at clock[0] (ns)
     - 0.130
     - 0.195
     - 0.093
   * - clock to Q into the next stage (ns)
     - 0.339 to 0.343
     - 0.512 to 0.518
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
     - 0.157
     - 0.070
   * - least setup slack, stage31 to stage32 (ns)
     - 4.305
     - 3.945
     - 4.491

The hold margin is thinnest at the fast corner. A skew of that size between two neighbouring stages would need far more wire than a row of 16 stages (223 um). Groups of 16 on figtox_buf_4 keep the insertion delay under a fifth of the period, so D can be driven from a source that shares CLK, and the clock edge near 0.13 ns at the typical corner, with four buffers. Smaller groups give sharper edges at a longer insertion delay, and figtox_buf_1 gives slower edges at every group size.

Layout
------

The chain is placed and routed by block/flow.tcl, as the library manual describes under Routed designs. The flow builds no clock tree for it (CLOCK_TREE = 0), and DONT_TOUCH names the clock buffers and the clock nets, so the buffer chain stays as written. Its constraints (block/shiftreg/shiftreg.sdc) set a 200 MHz clock on CLK with 0.1 ns of uncertainty, and move D 3.5 ns and release RESET_B 3 ns after a clock edge, as the bench does. Q is loaded with 10330 fF, as SOUT of the capture register is. This is 10 pF of board and 0.33 pF for the pad pin, which ``python -m figtox.registers.padload`` holds above the capacitance of the kit's pad netlist (0.24 to 0.32 pF). Through that load Q takes most of a period to cross VDD / 2, so the tester strobes each bit inside its eye in the period after the edge that launched it. The constraints say so with an output delay of 0 on Q and a multicycle of two periods for setup and one for hold. On silicon Q is read at a reduced clock.

.. list-table::
   :header-rows: 1

   * - Figure of the routed block
     - Value
   * - Die
     - 111.84 x 111.72 um, the guard rings included
   * - Core
     - 103.20 x 99.96 um, 17 rows of 215 sites
   * - Logic cells
     - 64 dff, 8 buf_4, 1 buf_16 (5566 um2)
   * - Fills
     - 21 figtox_fill_1, 831 figtox_fill_2 (34 of them at row ends)
   * - Utilisation
     - 54%
   * - Antenna violations
     - 0 nets

These figures come from the flow of the run named under Results.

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
     - loaded with 0.33 pF for the pad pin and 10 pF for the board, and bit k read in its eye after edge 63 + k (320 to 715 ns)

The clock reaches stage0 last, about 1 ns after CLK, so D changes 3.5 ns after an edge of CLK, near the middle of stage0's period. On the schematic this is 1.85 to 2.65 ns after stage0's own edge over the three corners and 2.35 to 3.15 ns before its next one.

The load is that of the capture bench on SOUT, and both take its values from figtox/padout.py. Through it Q cannot reach within 10% of a rail in a 5 ns bit, so Q is read in its eye, with the reader of the capture bench. ``python -m figtox.shiftreg.bench shiftreg.txt --vdd VDD`` reads the wrdata file of Q and times every change of the pattern from the edge that launches it to the crossing of VDD / 2 in its direction, the first bit from edge 63 and the cleared chain. The slowest and fastest of these delays bound the eye from the edge plus the slowest delay to the next edge plus the fastest. Each bit is read at the centre of that eye, the strobe, and counts as an error when it lies on the wrong side of VDD / 2. When a delay reaches a period, or Q never crosses VDD / 2, every bit counts as an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - clk_to_q_max_ns
     - slowest delay from an edge of CLK to the crossing of Q that it launches
   * - clk_to_q_min_ns
     - fastest such delay
   * - strobe_ns
     - time of the strobe after each launching edge, half a period after the middle of the two delays
   * - strobe_margin_min_v
     - least distance of a bit from VDD / 2 on its own side at the strobe
   * - errors
     - bits of the pattern on the wrong side of VDD / 2 at the strobe, judged by the row shiftreg_errors

A missing file, a file with other columns or values that cannot be read, and a file that ends before the last strobe all fail the run. The last bit is launched at 715 ns and its strobe can fall up to 7.5 ns later, so the run ends at 725 ns, 5 ns later than when Q was read at the rails before each edge. tests/test_shiftreg.py runs the bench on a chain of XSPICE flip-flops that drives Q through 320 ohm, where 64 stages give no error and 63 stages give more than 30.

Solver
~~~~~~

The bench runs with KLU and Gear's integration method and saves only Q. The time step is capped at 100 ps, and the run ends at 725 ns. With the trapezoidal rule the deck runs through on the schematic and on the netlist of extracted cells, but on the extracted routed chain ngspice stops with a time step too small at the typical and fast corners, as the next section describes. Gear's method carries the routed chain through at every corner. Where the trapezoidal rule runs through, it is faster. On the extracted routed chain it took 636 s of processor time for the whole 720 ns at the slow corner (1.13 ns/s) against 969 s for Gear's method (0.74 ns/s), and 166 s for the first 130 ns at the fast corner (0.78 ns/s) against 216 s (0.60 ns/s).

Trapezoidal stall
~~~~~~~~~~~~~~~~~

The stop was reproduced on the extracted routed chain of commit 1d87baa. ``make design DESIGN=shiftreg`` routes the chain, and ``signoff run signoff/shiftreg.toml --only pex`` writes its netlist to build/signoff/shiftreg/netlists/figtox_shiftreg.spice. Each run below was made with ``python -m figtox.benchtime benches/shiftreg.sp --netlist NETLIST --corner CORNER --no-own-options --option klu`` and the options of the table, on one thread. With the trapezoidal rule the run stopped at 133.549 ns at the fast corner and at 295.884 ns at the typical corner, and it ran through at the slow corner with no error. At the fast corner the last steps that were accepted took 43 to 62 ps, 1.0 ns after a falling edge of CLK. The Newton iteration then failed at every step that ngspice tried, and the step was cut down to 1.25e-22 s, with 1313 iterations spent on the last time point.

The stops share two features. The solution holds a NaN, which ngspice reports as "non-convergence, node ... is nan" at each try when ``set ngdebug`` is given in the control block. This was checked at the fast corner with xmu at 0.5 and at 0.25. The node that the message names is the first node of the netlist and not a node that failed. The extracted chain begins with a device of stage38, so every stop on it names node Y0 of stage38. With the lines of the netlist reversed or shuffled, the run stopped at the same time and named xstage9_g or clock[2], the new first nodes. The decoder bench on the extracted front end behaves the same way. It stops at 282.957 ns on xpass2_n1, the first node of that netlist, and at the same time on xsum5_n with the lines reversed. Node G of stage27 and the tie cell's HI net, which earlier runs named, are explained the same way. In the decoder's case the node moved and the time stayed when the tie cell's devices were replaced by sources. Neither the foot of the master latch nor the tie cell is at fault.

Between clock edges the trapezoidal rule leaves a point-to-point oscillation on the chain. Just before the fast stop, 1119 of the 14090 node voltages alternated by more than 1 mV from one step to the next, up to 17 mV on internal nodes of the pFET models, and the oscillation decayed by a few percent a step. Damping the rule with xmu below 0.5 moved the stop but did not remove it.

The PSP model of sg13_hv_nmos and sg13_hv_pmos gives each device seven internal nodes. Four of them belong to the substrate resistance network, whose resistors rbulko, rwello, rjunso and rjundo come to 0.5 to 2.25 kOhm at the library's sizes. With these four parameters set to zero in a copy of the kit's sg13g2_moshv_parm.lib, which collapses the network, the trapezoidal rule carried the chain through 720 ns at the fast corner with no error. With the gate resistance taken out instead (rshg, rgo and rint set to zero), the run still stopped. Both are changes to the kit's model, which locate the fault but are no remedy for the library.

The layout does not single out a node. Nodes Y0 and Y1 of every stage have no wire capacitance to a rail, only 17 to 25 aF of coupling to the nets beside them, and the capacitances of stage38 lie within the spread of the 64 stages. The foot G has 0.78 fF to VSS and is held by the reset nFET whenever RESET_B is high.

No part of the chain stopped on its own. Stage38 with its capacitors (126 elements), driven by the waveforms of its D, CLK and RESET_B recorded in the full run, ran through 133.6 ns with the step capped at 20 to 200 ps and with xmu from 0.1 to 0.3. Stages 37 to 39 and stages 36 to 40, cut out the same way, ran through with the same caps on the step. Stages 36 to 40, and stages 32 to 47 with and without their group's buffers, ran through 720 ns under the bench's sources, and so did chains of 1 to 8 extracted figtox_dff_1 cells with clock edges of 0.1 to 0.2 ns, with and without 5 fF on Q. A lone extracted figtox_tie_1 ran through as well. The whole chain with xmu=0.25 stops at 18.414 ns, but its halves (stages 0 to 31 or 32 to 63, every buffer kept) ran to 30 ns, and so did the whole chain with D held at 0 V or with the 517 capacitors under 2 aF left out. The stop therefore depends on the whole circuit down to its smallest capacitors. It does not depend on the order of the netlist or on the linear solver, since the decoder bench stopped at the same time with ngspice's default solver, which took 13 times the processor time of KLU.

tests/cases/shiftreg_stall.sp is thus the bench's sources at the fast corner around the whole extracted chain, with xmu=0.25 and the run ending at 20 ns, and ngspice stops on it at 18.414 ns after about 40 s. Its control block sets ``set ngdebug``. The deck includes figtox_shiftreg.spice from its own folder, the netlist that ``signoff extract signoff/shiftreg.toml`` writes to build/extracted from the routed chain in a few seconds, which is the same netlist as the pex check's. ``make unit`` writes it before the unit tests, and tests/test_stall.py copies the deck, the netlist and the kit's .spiceinit into a folder of its own, runs ngspice there, and checks the time of the stop, the NaN and the node named. The test fails when the netlist is missing, and also when a change to ngspice, the kit or the layout removes the stall, so that Gear's method is then looked at again. The chain rerouted with figtox_buf_16 on Q is such a change. On its extracted netlist at commit f8d3644 the deck runs through its 20 ns without the stop, so the test is now a listed miss (a strict expected failure) until the stall is found again on the new layout.

.. list-table::
   :header-rows: 1

   * - Options besides klu
     - Netlist
     - Corner
     - Result
     - Processor time (s)
   * - none
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.549 ns
     - 185
   * - none
     - routed chain
     - typ_3p3V_25C
     - stop at 295.884 ns
     - 349
   * - none
     - routed chain
     - slow_3p0V_125C
     - 720 ns, 0 errors
     - 636
   * - ``set ngdebug``
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.549 ns, NaN at each try
     - 211
   * - xmu=0.45
     - routed chain
     - fast_3p6V_m40C
     - stop at 61.038 ns
     - 73
   * - xmu=0.4
     - routed chain
     - fast_3p6V_m40C
     - stop at 285.620 ns
     - 395
   * - xmu=0.25
     - routed chain
     - fast_3p6V_m40C
     - stop at 18.414 ns
     - 38
   * - xmu=0.25
     - routed chain, lines reversed
     - fast_3p6V_m40C
     - stop at 18.414 ns on xstage9_g
     - 35
   * - xmu=0.25
     - routed chain, lines shuffled
     - fast_3p6V_m40C
     - stop at 18.414 ns on clock[2]
     - 37
   * - maxord=1
     - routed chain
     - fast_3p6V_m40C
     - 720 ns, 0 errors, 77262 time points
     - 3569
   * - cshunt=1e-17
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.549 ns
     - 158
   * - cshunt=1e-16
     - routed chain
     - fast_3p6V_m40C
     - stop at 118.554 ns
     - 145
   * - gmin=1e-10
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.549 ns
     - 162
   * - rshunt=1e12
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.550 ns
     - 154
   * - interp
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.549 ns
     - 151
   * - noopiter
     - routed chain
     - fast_3p6V_m40C
     - stop at 133.549 ns
     - 148
   * - ramptime=1n
     - routed chain
     - fast_3p6V_m40C
     - stop at 48.502 ns
     - 63
   * - step capped at 50 ps
     - routed chain
     - fast_3p6V_m40C
     - stop at 136.047 ns
     - 208
   * - KLU left out (default solver)
     - routed chain
     - fast_3p6V_m40C
     - operating point not found after 680 s, run ended
     - 680
   * - none
     - routed chain, gate resistance taken out of the model
     - fast_3p6V_m40C
     - stop at 156.055 ns
     - 193
   * - none
     - routed chain, substrate network taken out of the model
     - fast_3p6V_m40C
     - 720 ns, 0 errors, 14871 time points
     - 877
   * - none
     - routed chain, substrate network taken out of the model
     - typ_3p3V_25C
     - 720 ns, 0 errors, 12563 time points
     - 769
   * - method=gear
     - routed chain
     - fast_3p6V_m40C
     - 720 ns, 0 errors, 22291 time points
     - 1351
   * - method=gear
     - routed chain
     - slow_3p0V_125C
     - 720 ns, 0 errors, 15605 time points
     - 969
   * - none
     - routed front end, decoder bench
     - fast_3p6V_m40C
     - stop at 282.957 ns on xpass2_n1
     - 115
   * - none
     - routed front end, lines reversed
     - fast_3p6V_m40C
     - stop at 282.957 ns on xsum5_n
     - 125
   * - xmu=0.25
     - routed front end
     - fast_3p6V_m40C
     - stop at 212.909 ns
     - 92
   * - KLU left out (default solver)
     - routed front end
     - fast_3p6V_m40C
     - stop at 282.957 ns
     - 1486
   * - none
     - routed front end, substrate network taken out of the model
     - fast_3p6V_m40C
     - 485 ns, 0 errors
     - 237

Of the settings that keep ngspice's tolerances, only maxord=1 carried the routed chain through at the fast corner. It reduces the trapezoidal rule to backward Euler, which took 77262 time points and 3569 s of processor time (0.20 ns per processor second) against 22291 time points and 1351 s (0.53 ns per processor second) for Gear's method. The bench therefore keeps Gear's method. Where the trapezoidal rule runs, it is the faster of the two. Over the first 130 ns at the fast corner (``--tran "10p 130n 0 100p"``) it took 2552 time points and 166 s against Gear's 3783 time points and 216 s, or 0.78 against 0.60 ns per processor second, and over the whole run at the slow corner 636 s against 969 s, or 1.13 against 0.74 ns per processor second. These runs were made one to three at a time on the shared machine of 8 cores, whose load average from other jobs ranged from 2 to 27.

Looser tolerances do not help either. On the extracted chain of commit ae9c6f0 at the fast corner, the trapezoidal rule with xmu=0.49 stopped at 288.1 ns, Gear's method with trtol=14 at 405.4 ns, and Gear's method with chgtol=1e-13 at 48.5 ns. Over the first 100 ns, trtol=14 and reltol=2e-3 had each cut the run time by about 15%, and abstol=1e-10 and itl4=30 had saved nothing, so the tolerances stay at ngspice's defaults.

Results
-------

The figures below come from ``taskset -c 4-5 nice -n 5 signoff run signoff/shiftreg.toml`` on commit f8d3644, after ``make design DESIGN=shiftreg`` and ``make rings-shiftreg`` (2026-12-21, on two cores of the 8-core machine shared with other work, so two corners ran side by side and the fast corner after them). Signoff extracted build/block/shiftreg/6_final.gds, the guard rings included, with its wiring capacitance (1351 fF) and no resistance, and ran benches/shiftreg.sp on it at each corner with Q loaded by the pad and the board. The run passed every check. DRC found no violation and LVS matched 1828 devices and 6 ports. The slacks are those that the flow printed in the same build, the least over every path with Q's multicycle, for the 200 MHz clock on CLK with 0.1 ns of uncertainty and wiring estimated from the global routes.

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
   * - clk_to_q_max_ns
     - 3.127
     - 4.805
     - 2.228
     - below 5 for a reading
   * - clk_to_q_min_ns
     - 2.395
     - 2.165
     - 2.148
     -
   * - strobe_ns
     - 5.261
     - 5.985
     - 4.688
     -
   * - strobe_margin_min_v
     - 1.088
     - 0.417
     - 1.580
     -
   * - Setup slack (ns)
     - 1.560
     - 1.368
     - 1.656
     - at least 0
   * - Hold slack (ns)
     - 0.193
     - 0.351
     - 0.109
     - at least 0
   * - Bench wall time (s)
     - 1491
     - 1304
     - 1461
     -

The slow corner is the thinnest. Its slowest delay lies 0.2 ns short of the period, where the reader would count every bit wrong, and its least margin is 0.42 V. The fastest delay of the slow corner lies below that of the typical corner, because a bit that follows a change leaves from a level short of the rail and reaches VDD / 2 sooner. The whole run took 46 minutes of wall time and 3920 s of processor time.

The hold slack of the fast corner is the least, as the clock groups above lead one to expect. It lies about 0.1 ns below the Liberty margin because of the wiring and the clock uncertainty.
