DDS front end
=============

figtox_dds_frontend proves the library's cells in a real block. It contains a 6-bit phase accumulator and the decoder that turns the phase word W into the switch signals of the current cells. The design is written structurally in block/dds_frontend/dds_frontend.v, and every instance is named so that it survives placement and routing.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - CLK
     - in
     - 1
     - sample clock, active on the rising edge
   * - RESET_B
     - in
     - 1
     - clears the phase word while low
   * - FCW
     - in
     - 6
     - frequency control word, added to the phase word at every rising edge of CLK
   * - SYNC
     - out
     - 1
     - high while W[4:0] are zero
   * - SA
     - out
     - 15
     - switch pair A of cells 0 to 14
   * - SB
     - out
     - 15
     - switch pair B of cells 0 to 14
   * - VDD, VSS
     - supply
     -
     -

The ports are listed in the Verilog in the order that OpenROAD writes them, so the schematic written from the source Verilog and the one written from the routed netlist have the same port order.

Phase accumulator
-----------------

Six figtox_dff_1 hold the phase word W. At each rising edge of CLK they load W + FCW modulo 64, and RESET_B clears them. The adder is a ripple-carry adder of library cells. In bits 1 to 5 one figtox_xor2_1 forms the propagate signal W ^ FCW and a second one adds the carry in. The carry out of bits 1 to 4 is formed by three figtox_nand2_1 as !(!(W & FCW) & !(propagate & carry in)). Bit 0 has no carry in, so its sum is one XOR2 and its carry out a NAND2 and an inverter. Bit 5 has no carry out.

The decoder's outputs are not registered in the block, which keeps its bench short. The capture register of the chip top samples them.

Decoder
-------

W[5] is the sign M and W[4] the quadrant. Four figtox_xor2_1 cells complement W[3:0] with W[4]. Two figtox_therm2_1 slices turn the upper and lower halves of the result into row bits R1 to R3 and column bits C1 to C3, and a figtox_tie_1 gives R0 = C0 = 1 and R4 = 0. The cell k = 4r + c of cells 1 to 14 is driven by a figtox_cellctl_1 with N = R(r+1), R = R(r), C = C(c) and M = W[5]. W[5] reaches those fourteen gates and the two inverters of cell 0 through a figtox_buf_4. Cell 0 stands outside the matrix, and both of its pairs are driven by !M through inverters. SYNC is built from NOR2 and NAND2 cells and leaves the block through a figtox_buf_1.

With the unit sources of the cells (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3 and 1), the sum of the weights of the pairs that are on runs from 132 units at W = 0 up to 252 and down to 0 at W = 47, and every word W and W + 32 add up to 252. The sum lies within 5 units of 126 + 126 sin(2 pi (W + 0.5) / 64) over all 64 words, as tests/test_decoder.py requires.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count in the Verilog
     - Use
   * - figtox_dff_1
     - 6
     - phase register
   * - figtox_xor2_1
     - 15
     - 11 in the adder, 4 complementors
   * - figtox_nand2_1
     - 14
     - 13 in the adder, 1 in SYNC
   * - figtox_inv_1
     - 3
     - carry of bit 0, both pairs of cell 0
   * - figtox_cellctl_1
     - 14
     - cells 1 to 14
   * - figtox_therm2_1
     - 2
     - row and column slices
   * - figtox_nor2_1
     - 3
     - SYNC
   * - figtox_tie_1, figtox_buf_4, figtox_buf_1
     - 1 each
     - constants, sign, SYNC output

Layout
------

The front end is placed and routed by block/flow.tcl, as the library manual describes under Routed designs. Its constraints (block/dds_frontend/dds_frontend.sdc) set a 200 MHz clock on CLK, 0.1 ns of uncertainty, 0.5 ns of input and output delay at the ports, figtox_buf_1 driving the inputs and 20 fF on the outputs. The clock tree is not written in the Verilog. It is built from figtox_buf_4 by OpenROAD's clock-tree synthesis after placement, and the flow then legalises the placement again.

.. list-table::
   :header-rows: 1

   * - Figure of the routed block
     - Value
   * - Die
     - 73.92 x 70.56 um, the guard rings included
   * - Core
     - 65.28 x 58.80 um, ten rows of 136 sites
   * - Logic cells
     - 6 dff, 14 cellctl, 2 therm2, 15 XOR2, 3 NOR2, 14 NAND2, 3 INV, 1 buf_1, 1 buf_4, 1 tie
   * - Clock tree
     - 3 figtox_buf_4 for the 6 flip-flops
   * - Fills
     - 18 figtox_fill_1, 294 figtox_fill_2 (20 of them at row ends)
   * - Utilisation
     - 55%
   * - Antenna violations
     - 0 nets

These figures come from the flow of the CI run named under Results.

Bench
-----

benches/decoder.sp holds RESET_B low from the start and releases it at 3 ns, 2 ns before the first rising edge of CLK. CLK then runs at 200 MHz (5 ns period, 0.1 ns edges) for 64 clocks, each with its own FCW. FCW changes 1 ns after a rising edge, so the adder has settled before the next edge, which is the first to add the new code. The time step is capped at 100 ps, and the run ends at 325 ns.

``python -m figtox.decoder.model decoder.txt --vdd VDD`` samples SA, SB and SYNC 0.5 ns before each rising edge, and once more a period after the last clock, and compares the 65 samples with the reference model in figtox/decoder/model.py. The model starts the phase word at 0 after reset, adds each clock's FCW modulo 64, and applies the decoder rules above. decoder.errors counts the sampled values that are not within 10% of the rail that the model gives. The script fails on a missing or garbled file, on a file that ends before the last sample, and on a sample count other than the schedule's.

The 64 codes are the steps of a walk that visits every phase word once and returns to 0 at the last clock, so the words before the 64 edges and the words after them each cover 0 to 63. ``python -m figtox.decoder.deck`` draws 256 such walks from seed 1 and keeps the first fit walk whose weakest input fault changes the most sampled outputs. It writes benches/decoder.sp and the SCHEDULE of figtox/decoder/model.py, and tests/test_decoderbench.py fails when either differs from it. The chosen walk starts with FCW = 3, 12, 22, 37 and 53.

Every FCW bit takes both values over the 64 clocks, and no two bits have the same sequence of values, so an adder that drops, shorts or swaps FCW bits gives wrong phase words. The model also runs the accumulator with each of 57 input faults, which are every bit stuck at 0 and at 1, and every pair of bits swapped, shorted as a wired-AND and shorted as a wired-OR. Each fault changes at least 453 of the 2015 sampled output values, the fewest being those of FCW[0] and FCW[1] swapped. tests/test_decoder.py checks these properties, shows that a schedule with a constant bit or two equal bits is reported, checks the model at four phase words, one in each quadrant, and checks that the deck's sources follow the model's schedule and timing.

The deck integrates by Gear's method with the KLU solver. With the trapezoidal rule ngspice stopped at the fast corner with a time step too small. The message names the tie cell's HI net, but ngspice names the first node of the netlist there whatever node failed, as the manual page Shift register, section Trapezoidal stall, describes.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must be caught by
   * - cut_complementor_input
     - the quadrant input of the XOR2 of bit 0 (complement0) is left unconnected, and the front end is routed again with ``make design DESIGN=dds_frontend``
     - decoder.errors
   * - guard_ring_gap
     - the p+ guard ring is drawn one grid step (5 nm) inside GR.gap of the rows, and the front end is routed again
     - the project's guard-ring check, with markers on GR.gap

The floating gate of cut_complementor_input settles near 0 V in ngspice, so bit 0 is never complemented and the run completes.

Results
-------

The figures below come from ``signoff run signoff/dds_frontend.toml`` in ``bash .ci/run`` on a clean clone of commit c43d068 (2026-12-20, on 8 cores shared with other work). Signoff extracted build/block/dds_frontend/6_final.gds, the guard rings included, with its wiring capacitance (585 fF) and no resistance, and ran benches/decoder.sp on it at each corner. The run passed every check. DRC found no violation and LVS matched 670 devices and 41 ports. The slacks are those that the flow printed in the same run, with wiring estimated from the global routes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
     - Limit
   * - decoder.errors
     - 0
     - 0
     - 0
     - 0
   * - decoder.errors with cut_complementor_input
     - 28
     - 28
     - 28
     - more than 0
   * - Setup slack (ns)
     - 2.731
     - 1.937
     - 3.159
     - at least 0
   * - Hold slack (ns)
     - 0.239
     - 0.194
     - 0.254
     - at least 0

Both faults were caught. With cut_complementor_input every wrong output lay at a clean rail, the first after 5 clocks at W = 63, and guard_ring_gap gave markers on GR.gap. The lane's guard-ring check of the front end found no marker and a least gap of 1.000 um.
