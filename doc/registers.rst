Serial registers
================

The test chip reads the DDS front end's 31 outputs through the capture register and loads the current-cell array's 15 enables through the enable register. Each has a clock pad of its own (SCLK and ECLK), so a readout never shifts the array's code. Both are routed designs of their own, written by ``python -m figtox.registers.verilog capture|enables`` into block/capture/capture.v and block/enables/enables.v, and tests/test_gatelevel.py checks that the committed files are that output.

Capture register
----------------

figtox_capture holds 31 stages, each a figtox_dff_1 behind a figtox_mux2_1. While CAPTURE is high a rising SCLK loads D into every stage. While CAPTURE is low it moves stage k + 1 into stage k, and stage 30 takes a 0 from a figtox_tie_1. Stage 0 drives SOUT through figtox_buf_16, so after the capturing edge SOUT shows D[0], and after n more edges D[n]. CAPTURE and RESET_B reach the stages through one figtox_buf_4 for every eight stages, and SCLK through a clock tree of figtox_buf_4 that the flow builds.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - SCLK
     - in
     - shift clock
   * - CAPTURE
     - in
     - high to load D at the next rising SCLK, low to shift toward SOUT
   * - RESET_B
     - in
     - asynchronous clear of every stage, active low
   * - D[14:0]
     - in
     - SA[14:0] of the front end
   * - D[29:15]
     - in
     - SB[14:0] of the front end
   * - D[30]
     - in
     - SYNC of the front end
   * - SOUT
     - out
     - stage 0, through figtox_buf_16, for the pad pin and a 10 pF board load
   * - VDD, VSS
     - supply
     -

The constraints (block/capture/capture.sdc) set a 200 MHz clock on SCLK, 0.5 ns of input delay on D and 1 ns on CAPTURE and RESET_B. SOUT carries 10.33 pF, the board's 10 pF and at most 0.33 pF of pad. Through that load SOUT takes most of a period to cross, so the tester strobes each bit in the period after the edge that launched it, and the SDC states a multicycle path of two periods for setup to SOUT. On silicon SOUT is read below 10 MHz.

Enable register
---------------

figtox_enables holds 15 figtox_dff_1 in a chain. SDI enters stage 14 and each rising ECLK moves stage k + 1 into stage k, so the first of 15 bits shifted in lands in stage 0. Stage k drives EN[k], the enable of current cell k. RESET_B clears every stage, which turns every cell off, and reaches the stages through one figtox_buf_4 for every eight. ECLK drives a clock tree of figtox_buf_4.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ECLK
     - in
     - shift clock
   * - SDI
     - in
     - serial data into stage 14
   * - RESET_B
     - in
     - asynchronous clear of every stage, active low
   * - EN[14:0]
     - out
     - stage k on EN[k], the enable of cell k
   * - VDD, VSS
     - supply
     -

The constraints (block/enables/enables.sdc) set a 200 MHz clock on ECLK, 1 ns of input delay on SDI and RESET_B, 0.5 ns of output delay and 20 fF on each EN.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Read
     - Figure
   * - capture (benches/capture.sp)
     - a 31-bit word captured at one edge and shifted out over 30, then its complement the same way, SCLK at 200 MHz
     - SOUT at the centre of its eye, against VDD/2
     - capture.errors, the bits read wrong
   * - enables (benches/enables.sp)
     - a 15-bit code shifted in from SDI, then RESET_B, then its complement, then RESET_B, ECLK at 200 MHz
     - every EN 2 ns after the edge that completes a load and 0.5 ns before the edge after each RESET_B, within 10% of a rail
     - enables.errors, the stages read wrong

``python -m figtox.registers.capturebench deck`` and ``python -m figtox.registers.enablesbench deck`` write the two decks, and the tests check that the committed decks are their output. Both benches integrate by Gear's method with KLU, one thread and a 100 ps step cap, as the shift register's does.

The word is one period of the x^5 + x^3 + 1 sequence from seed 5, which holds isolated ones and zeros and runs of up to five, and has a 1 in D[0], which a cleared register cannot show. The code is 1 0 1 1 0 0 1 0 0 0 1 1 1 0 0 from stage 0, whose isolated bits make a stage switch at two edges in a row and whose runs make it hold. Every stage is 1 after one of the two loads, so the RESET_B pulse after each load clears every stage from 1 once.

SOUT is loaded with a 0.33 pF capacitor for the pad and 10 pF for the board. The kit's sg13g2_IOPadAnalog cannot be placed in a bench, because signoff takes the sg13g2 cells of a bench only from the standard-cell library, and its pending list records this as a fault of signoff. The capacitor stands in for the pad, and ``make padload`` runs ``python -m figtox.registers.padload``, which simulates the pad pin of the kit's netlist in an ac run at 0, VDD/2 and VDD at every corner and fails when it is above 0.33 pF. Its deck ties sub! to ground, as the kit's pad netlists need. The pad pin gives 0.24 to 0.32 pF, and at the typical corner and mid-rail 0.256 pF, the fourth design review's 0.26 pF within 2%.

Through the pad and board SOUT never comes within 10% of a rail in a 5 ns bit, and its delay from SCLK ranges over about half a period across the corners, so no fixed instant reads it at every corner. ``python -m figtox.registers.capturebench read`` therefore reads SOUT as a receiver with a strobe placed in each run's eye. It finds every crossing of VDD/2 and its delay from the rising SCLK that launched it. The slowest and fastest delays bound the eye from one edge plus the slowest delay to the next edge plus the fastest, and every bit is read at the eye's centre against VDD/2. A delay of a period or more, or a SOUT that never crosses, counts every bit as wrong, so a stream shifted by a stage cannot pass. The script prints the slowest and fastest delays, the strobe and the least margin from VDD/2 at the strobes. The reader is figtox/padout.py, which the shift register's bench shares for Q.

Results
-------

``bash .ci/run`` on a clean clone of commit 0291805 gave the figures below. Both configurations ended SIGNOFF PASS. The kit's DRC found no violation in either layout, LVS matched 1298 devices and 37 ports of the capture register and 440 devices and 20 ports of the enable register, and extraction gave 1037 fF and 354 fF of wiring. The capture register is 95.52 x 94.08 um and the enable register 60.48 x 58.80 um, rings included. swapped_capture_inputs was caught.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
   * - capture.errors (bits)
     - 0
     - 0
     - 0
   * - slowest SCLK to SOUT (ns)
     - 3.233
     - 4.952
     - 2.310
   * - fastest SCLK to SOUT (ns)
     - 2.504
     - 2.319
     - 2.232
   * - strobe after the launching edge (ns)
     - 5.368
     - 6.135
     - 4.771
   * - least margin from VDD/2 at the strobes (V)
     - 1.089
     - 0.418
     - 1.580
   * - enables.errors (stages)
     - 0
     - 0
     - 0
   * - capture register setup and hold slack (ns)
     - 3.588, 0.229
     - 3.404, 0.174
     - 3.680, 0.216
   * - enable register setup and hold slack (ns)
     - 3.690, 0.270
     - 3.354, 0.455
     - 3.841, 0.170

At the slow corner the slowest SOUT crossing comes 4.95 ns after its edge, within 0.05 ns of the period at which the reader would count every bit wrong. ``make signoff-capture`` runs ``python -m figtox.registers.capturebench compare build/signoff/capture/report.json`` after the lane's signoff run. It sums the Liberty's clock to Q of figtox_dff_1 into figtox_buf_16's input and the driver's delay into 10.33 pF at the slow corner, and fails unless the simulated slowest delay lies within a factor of 1.5 of the greater. The committed slow Liberty gives 4.342 ns rising and 3.738 ns falling, so the slowest delay of that run, 4.952 ns, is 1.141 times the greater.

The benches' rates at the typical corner on the extracted netlists, one thread, from ``python -m figtox.ci.benchtime`` on a machine shared with other runs, are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Wall time
     - Processor time
     - Rate
   * - capture
     - 320 ns
     - 275 s
     - 275 s
     - 1.16 ns/s
   * - enables
     - 155 ns
     - 49 s
     - 38 s
     - 3.2 ns/s of wall time, 4.1 ns/s of processor time

Bit order
---------

Neither bench can see the order of the bits, since a word and its complement keep equal bits equal. ``python -m figtox.registers.gatelevel NETLIST`` therefore simulates a register's netlist in Icarus Verilog with the cells' models in cells/, and ``make gatelevel-capture`` and ``make gatelevel-enables`` run it on the final netlists. Each stage k carries bit j of k + 1 in word j, and each word is followed by its complement, so every pair of stages differs in some word and every stage is seen at both levels. That is ten words for the capture register and eight codes for the enable register. The capture register's testbench checks that each captured bit leaves SOUT in its place, and the enable register's that stage k holds bit k after each code and that RESET_B clears every stage. The clock period is 40 ns, since the order is checked and not the timing.

The command fails on any wrong bit, on a missing netlist or model, on a netlist of another module, when iverilog or vvp is missing or fails, and on a result line that is missing or disagrees with the wrong bits printed. tests/test_gatelevel.py runs it on both source netlists, which pass, and on copies with two capture inputs swapped, with the capture register's D bus reversed and with the enable register's EN bus reversed, which fail.

The fault swapped_capture_inputs of signoff/capture.toml is tests/faults/swapped_capture_inputs.patch, which swaps D[3] and D[4] at the multiplexers of stages 3 and 4 in block/capture/capture.v. The register is routed again, and the gate-level simulation of its final netlist must print its wrong bits.
