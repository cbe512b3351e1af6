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

The ring oscillator is placed and routed by block/flow.tcl, as the library manual describes under Routed designs, at 0.55 utilisation and 0.7 placement density. CLOCK_PORT is empty and CLOCK_TREE is 0, so no clock tree is built. The clock that the SDC declares on stage30/Y is still propagated, and the flow prints and checks its slacks at every corner. The netlist comparison finds all 40 source instances pin by pin in the final netlist, and the flow adds fills only.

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

The core falls below 55% because the flow adds four sites to every row for the fills at the row ends. These figures come from the flow of the CI run named under Results.

Bench
-----

benches/ringosc.sp holds RESET_B low until 2 ns and EN low until 50 ns, and the run ends at 450 ns. The time step is capped at 100 ps. ngspice uses the KLU solver with 0.01 fF on every node (``cshunt=1e-17``), so that trapezoidal steps do not stall at the fast corner. The deck writes EN and OUT to ringosc.txt, and ``python -m figtox.ringosc.bench ringosc.txt --vdd VDD`` prints the figures.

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

The figures below come from ``signoff run signoff/ringosc.toml`` in ``bash .ci/run`` on a clean clone of commit c43d068 (2026-12-20, on 8 cores shared with other work). Signoff extracted build/block/ringosc/6_final.gds, the guard rings included, with its wiring capacitance (171 fF) and no resistance, and ran benches/ringosc.sp on it at each corner. The run passed every check. DRC found no violation and LVS matched 188 devices and 5 ports. The slacks are those that the flow printed in the same run, for the toggle path of divide0 under the 2.0 ns clock, with wiring estimated from the global routes. The Liberty estimate is the hand estimate below, taken from the committed Liberty file of each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
     - Limit
   * - ringosc.divided_mhz
     - 16.975
     - 11.161
     - 23.775
     - 1 to 50 MHz
   * - Liberty estimate (MHz)
     - 21.86
     - 14.85
     - 29.72
     -
   * - Setup slack (ns)
     - 1.498
     - 1.233
     - 1.637
     - at least 0
   * - Hold slack (ns)
     - 0.367
     - 0.552
     - 0.268
     - at least 0

At the slow corner OUT gave three whole periods within the run.

Hand estimate
-------------

A ring period holds one rising and one falling edge of every stage, so it is the sum of 62 delays. ``python -m figtox.ringosc.bench --estimate LIB`` reads each delay from the cell_rise and cell_fall tables of the inverter's A to Y arc and of the NAND2's A to Y arc, at the stage's load and input slew. A stage's output transition is the next stage's input slew, and the walk goes round the ring until the slews settle. Loads are the input capacitances of the Liberty file, without wiring. Every stage drives one inverter input (5.60 fF), except stage30, which drives input A of the NAND2 and the clock of divide0 (5.59 fF + 5.48 fF = 11.07 fF). The committed typical Liberty gives the delays below.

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

The estimate leaves out the wiring, so it is compared with the bench on the schematic, which has none. At the typical corner the bench gave 19.464 MHz on the schematic written by ``python -m figtox.routed.blocknet --netlist block/ringosc/ringosc.v --out build/ringosc_schematic.spice`` (ngspice-45, one thread, 2026-12-20), and the estimate lies 12% above it. tests/test_ringosc.py computes the estimate again from the typical Liberty file and requires it to lie within a factor of 1.5 of that figure, which passes this difference and fails an error of a factor of 2. The estimate lies 29% above the routed ring's figure, whose wiring it leaves out.
