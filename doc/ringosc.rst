Ring oscillator
===============

figtox_ringosc measures the speed of the library's inverter on silicon. A NAND2 enable stage (enable) and 30 inverters (stage1 to stage30) form a ring of 31 inversions. The output of stage30 returns to input A of the NAND2, whose input B is EN, so the ring runs while EN is high and rests with every node at a rail while EN is low. The same node clocks a ripple divider of four figtox_dff_1 (divide0 to divide3). Each flip-flop toggles through its own inverter (toggle0 to toggle3), and that inverter's output also clocks the next flip-flop, so a stage advances when the one before it falls. A figtox_buf_4 (driver) drives OUT from divide3, at the ring frequency divided by 16.

The design is written structurally in block/ringosc/ringosc.v, and every instance is named so that it survives placement and routing.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - EN
     - in
     - high runs the ring, low holds it
   * - RESET_B
     - in
     - low clears the divider
   * - OUT
     - out
     - ring frequency divided by 16
   * - VDD, VSS
     - supply
     -

The netlist ports follow the Verilog in this order, so one instance line in the testbench fits both the schematic and the routed netlist.

Timing constraints
------------------

The ring has no clock port. block/ringosc/ringosc.sdc declares a clock on stage30/Y whose period is CLOCK_PERIOD of block/ringosc/config.mk, 2.0 ns, below the shortest ring period (about 2.2 ns at the fast corner). STA breaks the ring's loop at enable/A, so the one path it times is the toggle of divide0 (Q through toggle0 to D). divide1 to divide3 are clocked from register outputs, which STA treats as data. Their toggle paths are the same as that of divide0 at 2, 4 and 8 times the period, and they are not timed. The ring frequency is checked by the testbench alone.

Layout
------

The ring oscillator is placed and routed by block/flow.tcl like the DDS front end, at 0.55 utilisation and 0.7 placement density (block/ringosc/config.mk). CLOCK_PORT is empty and CLOCK_TREE is 0, so no clock tree is built. The clock that the SDC declares on stage30/Y is still propagated, and the flow prints and checks its slacks at every corner. The netlist comparison found all 40 source instances pin by pin in the final netlist, and the flow added fills only.

.. list-table::
   :header-rows: 1

   * - Figure of the routed block
     - Value
   * - Die
     - 44.64 x 47.04 um (2099.9 um2), the guard rings included
   * - Core
     - 36.00 x 35.28 um, six rows of 75 sites
   * - Logic cells
     - 34 INV, 1 NAND2, 4 dff, 1 buf_4 (658 um2)
   * - Fills
     - 7 figtox_fill_1, 105 figtox_fill_2 (12 of them at row ends)
   * - Utilisation
     - 52%
   * - Antenna violations
     - 0 nets
   * - Worst slack, setup and hold
     - 1.498 and 0.367 ns typical, 1.233 and 0.552 ns slow, 1.637 and 0.268 ns fast

The figures come from ``make design DESIGN=ringosc`` in the CI run of commit 93eb02f, 2026-12-20 (build/block/ringosc/flow.log and 6_final.def). The core falls below 55% because the flow adds four sites to every row for the fills at the row ends. The slacks belong to the toggle path of divide0, estimated from the global routes.

Testbench
---------

benches/ringosc.sp holds RESET_B low until 2 ns and EN low until 50 ns, and the run ends at 450 ns. The time step is capped at 100 ps. ngspice uses the KLU solver with 0.01 fF on every node (cshunt), the project's setting since trapezoidal steps stalled in the front end's testbench at the fast corner. The deck writes EN and OUT to ringosc.txt, and ``python -m figtox.ringosc.bench ringosc.txt --vdd VDD`` prints the figures.

An edge is counted when a signal passes from within 10% of one rail to within 10% of the other, and is timed where it crosses VDD / 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - en_low_edges
     - edges of OUT before EN rises, which must be 0
   * - periods
     - whole periods of OUT between the first and the last rising edge after EN rises
   * - divided_mhz
     - periods divided by the time between those two edges, in MHz, which must lie between 1 and 50 MHz at every corner

After EN rises, OUT first rises 8 ring periods later and then every 16. At least three rising edges (two periods) are required, and 450 ns gives three down to a divided frequency of about 6.3 MHz, which is 56% of the routed ring's slow-corner figure. A ring that ran while EN was low would raise OUT 8 of its periods after RESET_B rises, about 42 ns later at the slow corner, so the 48 ns between RESET_B and EN show whether EN holds the ring. The script fails when OUT moves while EN is low, when EN never rises, when fewer than three rising edges follow, and on a missing or garbled file.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Routed layout (MHz)
     - Schematic (MHz)
     - Extracted cells (MHz)
     - Liberty estimate (MHz)
   * - typ_3p3V_25C
     - 16.989
     - 19.464
     - 20.353
     - 21.86
   * - slow_3p0V_125C
     - 11.161
     - 12.814
     - 13.302
     - 14.85
   * - fast_3p6V_m40C
     - 23.752
     - 26.322
     - 28.673
     - 29.72

Every simulation gave en_low_edges = 0, and ringosc_divided passed at the three corners on the routed layout.

The routed figures come from ``signoff run signoff/structures.toml`` in the CI run of commit 93eb02f (2026-12-20), on the layout and schematic that its ``make design DESIGN=ringosc`` wrote, the guard rings included. Signoff extracts build/block/ringosc/6_final.gds with its wiring capacitance (no resistance) and runs benches/ringosc.sp on it at each corner, which now stops at 400 ns. The same run passed DRC, LVS and extraction. The wiring between the cells lowers the frequency by 16% to 17% against the extracted cells. At the slow corner OUT gave three whole periods. Before the guard rings, the CI run of commit ae9c6f0 gave 17.077, 11.196 and 24.073 MHz with the 290 ns stop, so the rings and the new placement lowered the figures by 0.3% to 1.3%.

The other figures come from runs of 2026-12-20 with ngspice-45 in batch mode and one thread. Each deck was benches/ringosc.sp behind the kit's model sections of the corner, ``.param vdd``, ``.temp`` and an include of the netlist, and each was followed by ``python -m figtox.ringosc.bench ringosc.txt --vdd VDD``. The schematic was written from the cells' schematics by ``python -m figtox.routed.blocknet --netlist block/ringosc/ringosc.v --out build/ringosc_schematic.spice``. The extracted netlist was written by the same command with ``--cells build/extracted --out build/ringosc_extracted.spice`` after ``signoff extract signoff/figtox.toml``, so it holds each cell's own parasitics but no wiring between cells. The estimates come from ``python -m figtox.ringosc.bench --estimate`` on each corner's Liberty file.

The machine was shared with other simulations, so the wall times below are approximate. The routed times run from the writing of each corner's deck to the last write of its log and wave file (build/signoff/structures/spec/ringosc/<corner>/), while the three corners of both structure testbenches ran at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Routed layout (s)
     - Schematic (s)
     - Extracted cells (s)
   * - typ_3p3V_25C
     - 271
     - 115
     - 88
   * - slow_3p0V_125C
     - 232
     - 60
     - 59
   * - fast_3p6V_m40C
     - 328
     - 133
     - 118

Hand estimate
-------------

A ring period holds one rising and one falling edge of every stage, so it is the sum of 62 delays. Each delay is read from the typical Liberty file (``python -m figtox.ringosc.bench --estimate lib/figtox_typ_3p3V_25C.lib``), from the cell_rise and cell_fall tables of the inverter's A to Y arc and of the NAND2's A to Y arc, at the stage's load and input slew. A stage's output transition is the next stage's input slew, and the walk goes round the ring until the slews settle. Loads are the input capacitances of the Liberty file, without wiring. Every stage drives one inverter input (5.60 fF), except stage30, which drives input A of the NAND2 and the clock of divide0 (5.59 fF + 5.48 fF = 11.07 fF).

.. list-table::
   :header-rows: 1

   * - Stage
     - Load (fF)
     - Rise (ps)
     - Fall (ps)
     - Sum (ps)
   * - enable
     - 5.60
     - 55.4
     - 66.6
     - 121.9
   * - stage1
     - 5.60
     - 54.0
     - 44.0
     - 98.0
   * - stage2 to stage29, 28 stages
     - 5.60
     - 46.3
     - 43.4
     - 2511.3
   * - stage30
     - 11.07
     - 66.3
     - 61.6
     - 128.0
   * - Ring period
     -
     -
     -
     - 2859.2

In the middle of the ring the input slews settle at 35.0 ps (falling) and 41.0 ps (rising), and each inverter takes 89.7 ps for a rise and a fall. The NAND2's slower edges lengthen stage1 and stage2 a little (98.0 and 90.3 ps). The ring then runs at 1 / 2859.2 ps = 349.7 MHz, and the divided output at 349.7 / 16 = 21.86 MHz.

The estimate lies 12% above the simulated 19.464 MHz of the schematic. tests/test_ringosc.py computes it again from the typical Liberty file and requires it to lie within a factor of 1.5 of that figure, which passes this difference and fails an error of a factor of 2. The routed layout runs at 17.077 MHz, 28% below the estimate, because the estimate leaves out the wiring. The schematic figure is kept as the reference because, like the estimate, it has no wiring.
