Design reviews
==============

FIGTOX is a library of 3.3 V thick-oxide cells for IHP SG13G2 and a set of
shuttle test structures for the front end of a direct digital synthesiser, whose
DAC follows *A 10 GHz SiGe cosine-weighted nonlinear DAC for ROM-less direct
digital synthesis* (the reference paper). Its architecture has had four
design reviews. The review of the plan was held once, before work began, by
three reviewers who had only the requirements and the architecture. One worked
cases of ordinary operation, one worked limits, errors and mode changes, and one
recomputed the CI budgets. The second review is a set of three cases found by
reading the architecture together with the specification. The third review
worked the parts not built at the time and timed one long transient. The fourth
review worked the split of the structures into one signoff configuration each
and the parts of the test chip.

Every finding is listed with the case that failed, the fix that was adopted, and
the test or run that covers it. Where the part that will carry a case is not
built yet, that part and its row of signoff/pending are named instead. The rule
table and its loader, the row template, the twelve row cells (the combinational
cells, both buffers and the flip-flop), the characteriser, the routed DDS front
end with its phase accumulator, its table1 and decoder benches, the ring
oscillator and the shift-register chain with their benches, the guard rings
around all three routed designs with the project's guard-ring deck, the
current-cell array with its array_sum and array_mc benches, and the
cut_complementor_input, guard_ring_gap and array_miswired_unit faults exist.
The library and each structure have a signoff configuration of their own, and
``make test`` runs ``signoff run`` on every one of them in CI.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 9 30 30 25

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - ThickGateOx breaks at fill cells
     - serious
     - In a row of INV, fill_1 and INV, the oxide of each inverter ended
       0.115 um past its edge and the fill had none. The gap of 0.25 um (0.73 um
       with fill_2) is below TGO.e, and a check of cell pairs alone cannot show
       it.
     - Every row cell, fills included, carries the ThickGateOx band over its
       full width and 0.19 um past each side, which is (TGO.f − 0.48) / 2. A
       one-site fill alone then meets TGO.f and abutted cells merge into one
       band. Every row cell is drawn this way.
     - The signoff drc check, which places each fill between two inverters,
       and the abutment check on every pair of cells in every flip.
       tests/test_template.py requires the site plus both overhangs to equal
       TGO.f. The routed check of ``signoff run signoff/figtox.toml`` passes
       DRC on the routed DDS front end, whose rows hold one- and two-site gaps
       filled by both fills. The guard-ring deck, rules/guard_ring.drc, holds
       the p+ ring GR.gap from the oxide band as well as from Activ and NWell,
       and the kit's DRC of all three routed designs passes with the rings drawn
       in the configurations dds_frontend, ringosc and shiftreg.
   * - 2
     - The build order could not be carried out
     - serious
     - ``signoff`` asks for a routed block as soon as a row cell exists, yet the
       first step landed row cells with no block. The registers were to be
       routed before the flip-flop and its clock buffer existed.
     - The figtox:routed row of the locked pending list keeps the routed block
       open until it exists. The first block is the combinational, structural
       decoder, and every landing that adds a row cell adds it to the block.
       The flip-flop lands with figtox_buf_4, the registers and the clock tree.
     - ``signoff run signoff/figtox.toml`` in CI, which compares the pending
       list with its locked copy. The figtox:routed row was removed when the
       first routed front end passed the routed check.
   * - 3
     - A block cannot be a cell of the library configuration
     - serious
     - Listed as a cell of the library, the routed front end would be held to
       the liberty and arcs checks at every corner. Its 36 registers cannot form
       one Liberty cell, so the item could never pass.
     - The front end, the ring oscillator, the shift-register chain, the array
       and the test chip are each the cell of a configuration of kind analog,
       signoff/NAME.toml, which carries its benches and faults. The routed
       entry stays in signoff/figtox.toml, and every limits file is locked.
     - ``signoff run`` on each structure's configuration in its lane of
       ``make test``. The structures not built yet have no layout and are only
       noted.
   * - 4
     - Pairs A and B cannot share one tail
     - serious
     - With one tail and one switch pair a cell, the decoder turns both
       switches of a cell off at W = 32, which starves the tail, and both on at
       W = 15, where the tail splits by switch matching.
     - The array of this release is a weight test structure. The switch pair
       of every cell is driven by its enable and the complement, and the
       decoder is not joined to the array. How pairs A and B steer the tails is
       left to the HBT current-switch cells of the later release, because the
       figures of the cell are missing from the text of the reference paper.
     - The decoder bench of signoff/dds_frontend.toml checks SA and SB of the
       extracted figtox_dds_frontend against the rules of the reference paper,
       section IV, at every corner. Not built yet: figtox_dac_array with
       array_sum at every corner.
   * - 5
     - Flip-flop characterisation serialises CI
     - serious
     - Six 7 x 7 constraint tables bisected from a 4 ns bracket down to 1 ps
       came to about 3,900 runs a corner. With one worker for each cell and
       corner, the flip-flop alone would take 40 to 74 minutes on 2 cores.
     - Constraint tables are 4 x 4. A characterisation job is one cell, corner
       and table, and jobs are spread over all cores. Each bisection starts
       from the result at the neighbouring grid point inside a 100 ps bracket
       and ends at 0.1 ps.
     - The characterisation stage time that CI prints. figtox_dff_1 has its
       4 x 4 tables, one job for each corner and table, searched as the manual
       describes. The whole characterisation took 480 s on 8 cores.
   * - 6
     - Transient benches exceed the CI limit
     - serious
     - At a 10 ps step, 128 cycles of the extracted front end (about 1,500
       transistors) and 264 cycles of the 64-flop chain take 4 to 42 minutes a
       corner, at three corners and again for the fault copy.
     - Functional benches cap the ngspice time step at 100 ps and sample
       outputs away from clock edges. The decoder bench runs the 64 phase words
       once after reset, and the chain is fed an 80-bit pattern.
     - The decoder bench caps the step at 100 ps and samples 4 ns into each
       5 ns word, and CI prints the wall time of the signoff stage that runs
       it. Not built yet: the shift-register bench.
   * - 7
     - The rule loader compares greatest rules the wrong way round
     - moderate
     - GR.pitch rests on LU.c1 and LU.d1, which are greatest values of 6 um,
       yet a 3 um pitch would have been refused and 14 um accepted. LU.c1 also
       has no key in the kit rule table, which would have stopped every build.
     - Every entry states its sense (least or greatest) and is compared in
       that sense. A source may be a section of the SG13G2 Layout Rules alone.
       Seal.f records 3.0 from the kit rule table and 1.00 from the SG13G2
       Layout Rules, section 6.10, and uses 3.0.
     - tests/test_rules.py. A kit value one grid step off fails, as does a
       policy one step below a least rule or above a greatest rule. LU.c1 cites
       the SG13G2 Layout Rules, section 7.2.2, and Seal.f gives 3.0. A missing
       entry, a garbled table and a missing kit folder fail. GR.pitch, a
       greatest value, passes at 6.0 um and fails one grid step above, and
       GR.gap passes at NW.f1 and fails one grid step below it.
   * - 8
     - The block schematic misses the cells that the flow adds
     - moderate
     - Clock-tree buffers, tie cells and fills are inserted by OpenROAD and are
       absent from the synthesised netlist, so LVS of the extracted block
       fails.
     - The block schematic is written from the final OpenROAD netlist and the
       schematics of the cells.
     - ``python -m figtox.routed.blocknet`` writes the schematic from OpenROAD's
       final netlist, fills included, and tests/test_blocknet.py covers it.
       The lvs check of ``signoff run signoff/dds_frontend.toml`` matches the
       layout of figtox_dds_frontend with that schematic.
   * - 9
     - A floating gate could void the fault run
     - moderate
     - The cut_complementor_input fault leaves an XOR2 input open. Had ngspice
       stopped on the open net, signoff would void the run, and the fault would
       not count as caught.
     - None is needed. A floating gate settles at 0 V in ngspice with the kit
       models and the run completes. No rshunt is added, because it would
       swamp the leakage figures of the 3.3 V devices.
     - The cut_complementor_input entry of the faults check in
       ``signoff run signoff/dds_frontend.toml``. Its run completed at every
       corner, and decoder.errors counted 124 wrong outputs at clean rails.
   * - 10
     - Separate grounds short through the substrate
     - moderate
     - The ground of the array ring, the logic VSS and the pad iovss tap one
       substrate and are extracted as one net. A chip schematic that keeps them
       apart fails LVS.
     - Every schematic that holds more than one of them joins them as one net
       with several pins. The library manual states that the isolation given
       by the rings is resistive.
     - The library manual's section on guard rings states it. Each routed
       design's schematic ties its p+ ring to VSS and its n+ ring to VDD, and
       the lvs check of each routed design's configuration matches them.
       figtox_dac_array joins its p+ ring's tie to VSS in its schematic, and
       its lvs passes. Not built yet: figtox_testchip, with its lvs of the
       joined grounds.
   * - 11
     - The slow corner breaks the sum limit with one switch a cell
     - moderate
     - At 3.0 V a 1.0/0.45 um switch carrying 13 units pulls its common node
       down to 0.85 V. The large cells lose 2.9 %, which is 0.47 unit at K = 5
       against a limit of 0.25 unit.
     - Each cell has O_K unit switches, one for every unit source, so all
       common nodes sit at the same voltage. The least tail drain-source
       voltage is a specification row (array_sum.tail_vds_min_v).
     - figtox_dac_array gives every unit a switch pair of its own.
       array_sum.worst_error_lsb and array_sum.tail_vds_min_v of
       ``signoff run signoff/dac_array.toml`` at slow_3p0V_125C, on the
       extracted array. The least tail voltage there was 1.554 V against the
       limit of 0.8 V.
   * - 12
     - The Monte Carlo ratio depends on how the unit is defined
     - moderate
     - Dividing I_K by its mean over all samples, or by 10 uA, puts the
       mismatch of the reference device into every ratio. For O_K = 13 this
       gives 1.56 % against a limit of 0.83 %.
     - The unit is the full scale of the same sample over 126. The Pelgrom
       estimate uses the same definition and must be at most 0.86 of each
       limit, because 200 samples leave a 5 % uncertainty on a sigma.
     - benches/array_mc.sp divides each cell's current by the same run's
       full scale over 126, and the array_mc rows judge its sigma over 200
       samples of the extracted array. ``python -m figtox.array.pelgrom`` gives the
       estimate by the same definition, 0.28 to 0.30 of every limit for the
       1.0/4.0 um unit, and tests/test_pelgrom.py works one ratio by hand. The
       manual page Current-cell array: Monte Carlo, written by
       ``python -m figtox.array.report`` from signoff's report, sets each sigma
       beside its limit and its estimate.
   * - 13
     - Verilog delays were typed by hand
     - moderate
     - A delay typed into a specify block drifts from the Liberty after the
       next characterisation and can fall outside its tables.
     - Each specify block is written from the typical Liberty
       (typ_3p3V_25C) at build, and the committed model must equal the rebuilt
       one.
     - The rebuilt check of ``signoff run signoff/figtox.toml``, which compares
       the committed Verilog models of the four cells with those just built.
   * - 14
     - A coarse bisection fails the disturbance test and the rebuilt tolerance
     - minor
     - With a 1 ps end point a 2.0 ps hold time can be published as 2.9 ps,
       which still works when shortened by 30 %. A value can also move by more
       than 0.5 ps between builds.
     - Bisection ends at 0.1 ps.
     - tests/test_sequential.py finds a boundary at 2.03 ps within 0.1 ps
       above it. The arcs check of ``signoff run`` found each constraint of
       figtox_dff_1 working at its table value and disturbed 30% short of it,
       and the rebuilt check compares the Liberty with a fresh build.

Second review
-------------

All three cases held. Until its part is built, each fix is recorded in the
release rows of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 14 9 30 30 25

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The cell control cannot form the negative half of the sine
     - serious
     - With SA = !M | N | (R & C), pair A follows the thermometer when M is
       high, so the negative half rises like the positive one instead of being
       its complement. Words 0, 32 and 47 switch on 132, 0 and 120 units, where
       the sine needs 132, 120 and 0.
     - SA = !(M & (N | (R & C))), with SB unchanged at !M & (N | (R & C)).
       Cell 0 follows the same rule with its decoder term at 1. This forms the
       negative region by complementing the positive amplitudes, as the
       reference paper does in section III.
     - figtox_cellctl_1 is drawn with the new SA. tests/test_decoder.py
       requires the weighted sum of the reference model to lie within 5 units
       of a sine over the 64 phase words, and the first equation to give 132,
       0 and 120 units at words 0, 32 and 47. The decoder bench compares the
       extracted front end with that model at every corner.
   * - 2
     - decoder.errors can pass with dead FCW bits
     - moderate
     - Once the accumulator exists, a bench that resets and clocks with
       FCW = 1 never drives FCW[5:1]. decoder.errors would then pass with five
       of the six FCW bits dead.
     - The outputs are compared at every clock with a model of the
       accumulator and decoder. FCW changes at every one of the 64 clocks, on
       a walk that visits every phase word once, so every FCW bit is driven
       both ways and no two bits carry the same values.
     - tests/test_decoder.py checks both properties of the schedule, that
       each FCW bit stuck at 0 or 1 and each pair swapped or shorted changes
       sampled outputs of the model, and that the deck follows the model. The
       decoder_errors row of signoff/dds_frontend.toml at every corner.
   * - 3
     - The constraint bracket can miss the true value
     - moderate
     - Where neighbouring grid slews differ widely (0.56 ns and 3 ns), the
       true setup or hold time can lie outside the 100 ps bracket around the
       neighbouring result. Bisection then converges on the bracket edge.
     - Both ends of the bracket are simulated first and must give one pass
       and one failure. The bracket is widened until they do, and the job fails
       if they never do.
     - tests/test_sequential.py finds limits outside the first bracket on
       both sides, and fails a search that never fails, one that never passes
       and one whose lower end alone passes.

Third review
------------

One reviewer worked the flip-flop, the registered front end, the chain, the
array, the ring oscillator and the chip top, and timed one chain transient on a
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 14 9 30 30 25

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Long transients break the CI limit on 2 cores
     - serious
     - A 64-flop chain ran at 0.6 ns of simulated time a second on one core,
       about 1,200 s a corner for 144 clocks, and the registered decoder bench
       about 1,000 s a run at six runs with its fault copy.
     - Every long bench is timed at one corner on its schematic before it is
       drawn, and CI's budget is written from the measured rates. The
       decoder's outputs are not registered in the front end, and the later
       FCW segments are 16 clocks each.
     - The decoder bench took 357 s on the block's schematic at the typical
       corner, and 307 s with KLU. On the extracted block, with Gear's method
       and KLU, it took 468 s to 577 s a corner on a loaded machine. The ring
       oscillator's bench took 60 s to 133 s a corner on its schematic. The
       chain's bench ran at 0.42, 0.57 and 0.37 ns of simulated time a second
       of processor time on its schematic with KLU (typical, slow and fast),
       83 core-minutes for three corners, and Gear's method, which the
       extracted chain needs, adds about a third. The manual page Shift
       register, section Run time, gives the runs. The stage times that CI
       prints. Open: the chain alone takes more than the 45 core-minutes of
       its budget, so CI on 2 cores runs past 60 minutes.
   * - 2
     - FCW = 21 then 42 cannot tell bits of the same parity apart
     - moderate
     - 21 and 42 give FCW[1] and FCW[3] equal values in both segments, so a
       block that swaps or shorts them scores no error.
     - FCW = 21 for 64 clocks, then 38 and 56 for 16 clocks each. This was
       later replaced by 64 clocks with a new FCW at each, whose phase visits
       every word once, which shortens the bench by a third.
     - tests/test_decoder.py and tests/test_decoderbench.py require every bit
       to carry its own sequence with both values in it, and every stuck,
       swapped or shorted pair of FCW bits to change sampled outputs of the
       model. The decoder_errors row of signoff/dds_frontend.toml runs that
       schedule at every corner.
   * - 3
     - A 1.2 mm die cannot hold the pads
     - serious
     - sg13g2_io pads of 80 x 180 um and corners of 180 x 180 um leave room for
       40 pads, and the front end alone with every port bonded needs 39.
     - The chip top captures SA, SB and SYNC in a register and shifts them
       out, and loads the array's enables serially.
     - Not built yet: figtox_testchip.

Fourth review
-------------

The fourth review worked the split of the structures into configurations of
their own and the parts of the test chip: the capture and enable registers, the
pad ring, the seal ring and the chip's DC bench.

.. list-table::
   :header-rows: 1
   :widths: 4 14 9 30 30 25

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The logic cannot be powered from sg13g2_IOPadIOVdd
     - serious
     - The kit's LEF gives that pad's iovdd only at the bond edge and as ring
       buses, and its core side carries only vdd and vss. With the vdd bus at
       1.2 V a unit of the array gives 7.45, 5.79 and 8.95 uA (typical, slow,
       fast), and chip_dc.ioutb_ua would read 939, 729 and 1128 uA, under the
       1134 uA floor.
     - The whole pad ring runs at 3.3 V. The logic and the array take VDD from
       sg13g2_IOPadVdd and sg13g2_IOPadVss, which hold only sg13_hv devices.
       The level-shifting pads hold sg13_lv devices and are never placed.
     - Not built yet: the chip netlist check (release:check:chip_netlist) and
       chip_dc.ioutb_ua (testchip:spec:chip_full_scale).
   * - 2
     - Separate configurations would unlock every structure limit
     - serious
     - For a configuration with no locked limits file of its name, signoff's
       lock check only notes that its limits are its own. A scratch
       ringosc.toml with its limit raised from 50 to 500 MHz passed the lock
       check.
     - The lock holds one limits file a configuration, each with the three
       corners and its rows. Each signoff/NAME.toml includes the locked
       signoff/NAME.limits.toml of its name, and the locked pending list holds
       rows for the structures not built yet.
     - The lock check of ``signoff run`` on each of the eight configurations
       in its lane of ``make test``, and ``signoff lock``.
   * - 3
     - No check sees the order of the enables or of the captured bits
     - serious
     - A word and its complement keep equal bits equal, so two swapped stages
       with equal bits pass. chip_dc holds every cell off, and LVS compares
       with a schematic written from the same routed netlist, so a reversed
       enable bus would reach silicon.
     - A gate-level simulation with Icarus Verilog, the cells' Verilog models
       and a behavioural array checks that stage k turns on cell k and that
       each captured bit leaves SOUT in its place.
     - Not built yet: the gate-level simulation (release:check:gate_level) and
       the faults reversed_enables and swapped_capture_inputs.
   * - 4
     - seal_ring_break could not fail the planned seal rules
     - serious
     - A 40 um Metal1 ring 3.5 um wide cut by 1 um gives no width and no
       space marker. Only its hole count changes, from 1 to 0. The kit's
       maximal deck, which signoff runs, already holds Seal.c to Seal.f.
     - The project's seal check requires each seal layer to be one polygon
       with one hole. The fault is a 1 um break, and a break of one grid step
       is a case of its own.
     - Not built yet: the seal check (release:check:guard_ring:seal) and the
       fault seal_ring_break.
   * - 5
     - The ring holds 28 pads, not 40
     - moderate
     - The platform's pad placement sets the IO rows 140 um inside the die
       edge, so a 1.2 mm side holds (1200 − 280 − 360) / 80 = 7 pads.
     - The chip top counts its pads against 28, and 26 are used.
     - Not built yet: the chip top's pad count (release:structure:figtox_testchip).
   * - 6
     - The CI sum is about 305 core-minutes, and the chip lane is unmeasured
     - moderate
     - 75 + 105 + 55 + 20 + 5 core-minutes were measured and 45 more are
       planned. A die over 1 mm2 also counts as large in signoff's DRC.
     - Every configuration is a lane of its own, run side by side, and the
       chip lane is timed when it is built. The time on 2 cores is measured
       and written down.
     - The lane table that ``make test`` prints at the end of every CI run,
       with each lane's wall time and core-minutes. The manual's section
       Continuous integration gives the table of one run.
   * - 7
     - One SCLK for both serial registers
     - moderate
     - Every 32-edge readout of the capture register would also shift the
       enable register and step the array through other codes.
     - The enable register has a clock pad of its own, ECLK.
     - Not built yet: figtox_enables (enables:spec:enables_errors) and the
       gate-level simulation of the chip top.
   * - 8
     - The array's pins through padres
     - moderate
     - The pad's secondary protection resistor is 586.9 ohm, which drops 0.74,
       0.81 and 0.67 V at 1.26 mA, and its 0.29 um Metal2 strip would carry
       the full scale.
     - IREF, IOUT and IOUTB use the pad pin of sg13g2_IOPadAnalog.
     - Not built yet: chip_dc.ioutb_ua (testchip:spec:chip_full_scale).
   * - 9
     - The kit's pad netlists use sub! without a .global
     - moderate
     - A lone IOPadAnalog at 1.65 V meets a singular matrix in ngspice 45,
       falls back to a transient operating point and reports 2.23, 1.96 and
       −2.43 uA. With ``.global sub!`` tied to ground it draws under 1 nA.
     - Every deck that reads the kit's pad netlists declares sub! and ties it
       to ground.
     - Not built yet: chip_dc.iout_ua (testchip:spec:chip_iout_off).
   * - 10
     - figtox_buf_4 cannot drive a board
     - moderate
     - About 1.3 kohm plus 587 ohm into 0.26 pF of pad and 10 pF of board
       gives a time constant near 20 ns, so OUT at 22 MHz would swing about
       half the rail.
     - figtox_buf_16 drives OUT, SOUT and Q on the pad pin for a stated 10 pF.
     - Not built yet: figtox_buf_16 (release:cell:figtox_buf_16).

The fourth review also found these points sound: the 26 pads match the pad
table, every enable is low after RESET_B so that IOUTB carries the full scale,
a pad's own leakage at IOUT is under 1 nA at every corner, the RC clamps stay
off at the operating point, sg13g2_IOPadAnalog has no device on vdd, the three
faults moved into their configurations, and the capture bench's budget matches
the chain's measured rate.

Points found sound
------------------

The review of the plan found the following points sound. Their figures are
estimates made before the parts existed.

- The slow-corner path of the registered front end fits a 200 MHz clock. About
  3.5 ns of the 5 ns period is spent in the adder, and clock to Q into the
  fanout of 16 of the sign bit takes 1.09 ns.
- Before wiring, the divided output of the ring oscillator is 16.2, 10.8 and
  22.1 MHz at the typical, slow and fast corners, inside the 1 to 50 MHz limit.
- With a 1 x 4 um unit (0.84 % sigma), the full scale stays within 1134 to
  1386 uA at every corner.
- For all 64 phase words the decoder turns on exactly min(k, 14) matrix cells,
  k being the complemented 4-bit value. Case 1 of the second review changes
  which pair those cells switch, not their number.
- The mismatch subcircuits of the PDK default mm_ok to 1, so extracted devices
  vary once a mismatch section is loaded.
