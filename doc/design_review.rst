Design reviews
==============

FIGTOX is a library of 3.3 V thick-oxide cells for IHP SG13G2 and a set of shuttle test structures for the front end of a direct digital synthesiser, whose DAC follows *A 10 GHz SiGe cosine-weighted nonlinear DAC for ROM-less direct digital synthesis* (the reference paper). Its architecture has had four design reviews. The review of the plan was held before work began by three reviewers who had only the requirements and the architecture. One worked cases of ordinary operation, one worked limits, errors and mode changes, and one recomputed the CI budgets. The second review is a set of three cases found by reading the architecture together with the specification. The third review worked the parts not built at the time and timed one long transient. The fourth review worked the split of the structures into one signoff configuration each and the parts of the test chip.

Each finding is listed with its failing case, its severity, the fix that was adopted and what covers it. A test is named by its file, and a signoff row or check by its configuration. Where the part that will carry a case is not built yet, its row of signoff/pending is named instead.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ThickGateOx breaks at fill cells
     - In a row of INV, fill_1 and INV the oxide leaves a 0.25 um gap, below TGO.e.
     - serious
     - Every row cell, fills included, carries the oxide band over its full width and (TGO.f - 0.48) / 2 past each side.
     - tests/test_template.py, and the drc, abutment and routed checks of signoff/figtox.toml
   * - 2
     - The build order could not be carried out
     - Signoff asks for a routed block as soon as a row cell exists, and the registers were to be routed before the flip-flop existed.
     - serious
     - The first block was the combinational decoder, each new row cell joined it, and the flip-flop came with its clock buffer and the registers.
     - the routed check of signoff/figtox.toml
   * - 3
     - A block cannot be a cell of the library configuration
     - The routed front end, held to the liberty and arcs checks, could never pass as one Liberty cell.
     - serious
     - Each structure is the cell of a configuration of its own, of kind analog.
     - the configurations signoff/dds_frontend.toml, signoff/ringosc.toml, signoff/shiftreg.toml and signoff/dac_array.toml, and release:structure:figtox_testchip
   * - 4
     - Pairs A and B cannot share one tail
     - With one tail a cell, the decoder starves the tail at W = 32 and splits it by switch matching at W = 15.
     - serious
     - The array is a weight test structure whose switch pairs are driven by an enable and its complement, and the decoder is not joined to it.
     - the array_full_scale row of signoff/dac_array.toml and the decoder_errors row of signoff/dds_frontend.toml
   * - 5
     - Flip-flop characterisation serialises CI
     - Six 7 x 7 constraint tables bisected from 4 ns to 1 ps take 40 to 74 minutes on 2 cores.
     - serious
     - Tables are 4 x 4, jobs are spread over all cores, and each search starts from its neighbour in a 100 ps bracket.
     - tests/test_sequential.py and tests/test_characterise.py
   * - 6
     - Transient benches exceed the CI limit
     - At a 10 ps step, 128 cycles of the front end and 264 of the chain take 4 to 42 minutes a corner.
     - serious
     - Benches cap the step at 100 ps and sample away from clock edges, with 64 clocks for the decoder and 80 bits for the chain.
     - tests/test_decoderbench.py, tests/test_shiftreg.py and tests/test_lanes.py
   * - 7
     - The rule loader compares greatest rules the wrong way round
     - A 3 um GR.pitch would be refused and 14 um accepted, and LU.c1, with no key in the kit's table, would stop every build.
     - moderate
     - Every entry states its sense, and a source may be a section of the SG13G2 Layout Rules alone.
     - tests/test_rules.py
   * - 8
     - The block schematic misses the cells that the flow adds
     - Clock buffers, ties and fills are absent from the source netlist, so LVS of the block fails.
     - moderate
     - The schematic is written from OpenROAD's final netlist and the cells' schematics.
     - tests/test_blocknet.py and the lvs check of signoff/dds_frontend.toml
   * - 9
     - A floating gate could void the fault run
     - Had ngspice stopped on the open input of cut_complementor_input, the fault would not count as caught.
     - moderate
     - None is needed, since the gate settles at 0 V. No rshunt is added, which would swamp the leakage figures.
     - the cut_complementor_input fault of signoff/dds_frontend.toml
   * - 10
     - Separate grounds short through the substrate
     - The array ring's ground, VSS and the pads' iovss are extracted as one net, so a schematic that keeps them apart fails LVS.
     - moderate
     - Schematics join them as one net with several pins, and the manual states that the rings isolate only resistively.
     - the lvs check of signoff/dac_array.toml, and release:structure:figtox_testchip
   * - 11
     - The slow corner breaks the sum limit with one switch a cell
     - A switch carrying 13 units pulls its node to 0.85 V, and cell 5 loses 0.47 unit against a limit of 0.25.
     - moderate
     - Every unit has a switch pair of its own, and the least tail voltage is a row of its own.
     - the array_sum_error and array_tail_headroom rows of signoff/dac_array.toml
   * - 12
     - The Monte Carlo ratio depends on how the unit is defined
     - Dividing by the mean or by 10 uA puts the reference's mismatch into every ratio, 1.56% against 0.83% for O_K = 13.
     - moderate
     - The unit is the same sample's full scale over 126, and the Pelgrom estimate must be at most 0.86 of each limit.
     - the array_ratio_0 to array_ratio_14 rows of signoff/dac_array.toml, tests/test_arraymc.py and tests/test_pelgrom.py
   * - 13
     - Verilog delays were typed by hand
     - A typed specify delay drifts from the Liberty after the next characterisation.
     - moderate
     - Each specify block is written from the typical Liberty, and the committed model must equal the rebuilt one.
     - tests/test_verilog.py and the rebuilt check of signoff/figtox.toml
   * - 14
     - A coarse bisection fails the disturbance test and the rebuilt tolerance
     - With a 1 ps end point a 2.0 ps hold time can be published as 2.9 ps and still work 30% shorter.
     - minor
     - Bisection ends at 0.1 ps.
     - tests/test_sequential.py, and the arcs and rebuilt checks of signoff/figtox.toml

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cell control cannot form the negative half of the sine
     - With SA = !M | N | (R & C), words 0, 32 and 47 switch on 132, 0 and 120 units where the sine needs 132, 120 and 0.
     - serious
     - SA = !(M & (N | (R & C))), which complements the positive amplitudes as the reference paper does in section III.
     - tests/test_decoder.py and the decoder_errors row of signoff/dds_frontend.toml
   * - 2
     - decoder.errors can pass with dead FCW bits
     - A bench that clocks with FCW = 1 never drives FCW[5:1], so five dead bits pass.
     - moderate
     - FCW changes at every clock on a walk that visits every phase word once, and every clock is compared with a model.
     - tests/test_decoder.py, tests/test_decoderbench.py and the decoder_errors row of signoff/dds_frontend.toml
   * - 3
     - The constraint bracket can miss the true value
     - Between slews of 0.56 and 3 ns the true setup time can lie outside the 100 ps bracket, and bisection ends on its edge.
     - moderate
     - Both ends are simulated first and must differ, and the bracket is widened until they do.
     - tests/test_sequential.py

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Long transients break the CI limit on 2 cores
     - A 64-flop chain ran at 0.6 ns of simulated time a second, about 1,200 s a corner, and the registered decoder bench took about 1,000 s a run.
     - serious
     - Long benches are timed on their schematic before they are drawn, and the decoder's outputs are not registered in the front end. The chain's bench still exceeds its 45 core-minute budget.
     - tests/test_benchtime.py and tests/test_lanes.py
   * - 2
     - FCW = 21 then 42 cannot tell bits of the same parity apart
     - FCW[1] and FCW[3] carry equal values in both segments, so a block that swaps or shorts them scores no error.
     - moderate
     - 64 clocks with a new FCW at each, on a walk that visits every phase word once.
     - tests/test_decoder.py, tests/test_decoderbench.py and the decoder_errors row of signoff/dds_frontend.toml
   * - 3
     - A 1.2 mm die cannot hold the pads
     - The die holds 40 pads, and the front end alone with every port bonded needs 39.
     - serious
     - The chip top captures SA, SB and SYNC in a register and shifts them out, and loads the array's enables serially.
     - release:structure:figtox_testchip

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 22 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The logic cannot be powered from sg13g2_IOPadIOVdd
     - Powered from the 1.2 V vdd bus, the array's full scale would read 939, 729 and 1128 uA, under the 1134 uA floor.
     - serious
     - The whole pad ring runs at 3.3 V, and the logic and the array take VDD from sg13g2_IOPadVdd and sg13g2_IOPadVss.
     - release:check:chip_netlist and testchip:spec:chip_full_scale
   * - 2
     - Separate configurations would unlock every structure limit
     - A scratch ringosc.toml with its limit raised from 50 to 500 MHz passed the lock check.
     - serious
     - The lock holds one limits file a configuration, which each signoff/NAME.toml includes.
     - the lock check of every signoff/NAME.toml
   * - 3
     - No check sees the order of the enables or of the captured bits
     - A reversed enable bus passes LVS against a schematic written from the same routed netlist, and chip_dc holds every cell off.
     - serious
     - A gate-level simulation checks that stage k turns on cell k and that each captured bit leaves SOUT in its place.
     - ``make gatelevel-capture`` and ``make gatelevel-enables`` on the final netlists, tests/test_gatelevel.py and the fault swapped_capture_inputs of signoff/capture.toml. The chip top's part stays open as release:check:gate_level:chip_top and release:fault:reversed_enables
   * - 4
     - seal_ring_break could not fail the planned seal rules
     - A 40 um Metal1 ring cut by 1 um gives no width or space marker, only a hole count of 0.
     - serious
     - The project's seal check requires each seal layer to be one polygon with one hole.
     - ``make seal-check``, tests/test_sealcheck.py and the fault seal_ring_break of signoff/testchip.toml. The kit's DRC does mark the fault's 1 um Metal1 opening, as M1.c and CntB.h where the Cont ring below is left bare, but passes a one-grid opening in the Via2 ring
   * - 5
     - The ring holds 28 pads, not 40
     - The IO rows sit 140 um inside the die edge, so a 1.2 mm side holds 7 pads.
     - moderate
     - The chip top counts its pads against 28, and uses 26.
     - release:structure:figtox_testchip
   * - 6
     - The CI sum is about 305 core-minutes, and the chip lane is unmeasured
     - 260 core-minutes were measured and 45 more are planned.
     - moderate
     - Every configuration is a lane of its own, run side by side, and CI prints each lane's wall time and core-minutes.
     - tests/test_lanes.py
   * - 7
     - One SCLK for both serial registers
     - Every readout of the capture register would also shift the enable register.
     - moderate
     - The enable register has a clock pad of its own, ECLK.
     - the enable register's own ECLK port, judged by enables_errors and the gate-level simulation. The chip top's wiring of ECLK stays open as release:check:gate_level:chip_top
   * - 8
     - The array's pins through padres
     - The pad's 586.9 ohm resistor drops 0.67 to 0.81 V at the full scale of 1.26 mA.
     - moderate
     - IREF, IOUT and IOUTB use the pad pin of sg13g2_IOPadAnalog.
     - testchip:spec:chip_full_scale
   * - 9
     - The kit's pad netlists use sub! without a .global
     - A lone IOPadAnalog at 1.65 V meets a singular matrix and reports about 2 uA, where it draws under 1 nA with sub! grounded.
     - moderate
     - Every deck that reads the pad netlists declares sub! and ties it to ground.
     - testchip:spec:chip_iout_off
   * - 10
     - figtox_buf_4 cannot drive a board
     - Into 10 pF of board the time constant is near 20 ns, so OUT at 22 MHz swings about half the rail.
     - moderate
     - figtox_buf_16 drives OUT, SOUT and Q on the pad pin for a stated 10 pF.
     - figtox_buf_16's Liberty tables to 10 pF, ``make driver``, and SOUT, OUT and Q loaded with the pad and 10 pF in the capture, ring oscillator and chain benches

Points found sound
------------------

The review of the plan found these points sound, with figures estimated before the parts existed.

- The slow-corner path of the registered front end fits a 200 MHz clock.
- Before wiring, the ring oscillator's divided output lies inside the 1 to 50 MHz limit at every corner.
- With a 1 x 4 um unit, the full scale stays within 1134 to 1386 uA at every corner.
- For all 64 phase words the decoder turns on exactly min(k, 14) matrix cells, k being the complemented 4-bit value.
- The kit's mismatch subcircuits default mm_ok to 1, so extracted devices vary once a mismatch section is loaded.

The fourth review found these points sound.

- The 26 pads match the pad table.
- Every enable is low after RESET_B, so IOUTB carries the full scale.
- A pad's own leakage at IOUT is under 1 nA at every corner, and the RC clamps stay off at the operating point.
- sg13g2_IOPadAnalog has no device on vdd.
- The capture bench's budget matches the chain's measured rate.
