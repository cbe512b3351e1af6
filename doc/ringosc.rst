Ring oscillator
===============

figtox_ringosc measures the speed of the library's inverter on silicon. A NAND2 enable stage (enable) and 30 inverters (stage1 to stage30) form a ring of 31 inversions. The output of stage30 returns to input A of the NAND2, whose input B is EN, so the ring runs while EN is high and rests with every node at a rail while EN is low. The same node clocks a ripple divider of four figtox_dff_1 (divide0 to divide3). Each flip-flop toggles through its own inverter (toggle0 to toggle3), and that inverter's output also clocks the next flip-flop, so a stage advances when the one before it falls. A figtox_buf_16 (driver) drives OUT from divide3, at the ring frequency divided by 16. OUT goes to the pad pin of an analog pad, and the driver is sized for that pin and a 10 pF board load.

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
     - ring frequency divided by 16, for the pad pin and a 10 pF board load
   * - VDD, VSS
     - supply
     -

The netlist ports follow the Verilog in this order, so one instance line in the testbench fits both the schematic and the routed netlist.

Timing constraints
------------------

The ring has no clock port. block/ringosc/ringosc.sdc declares a clock on stage30/Y whose period is CLOCK_PERIOD of block/ringosc/config.mk, 2.0 ns, below the shortest ring period of the routed block (2.46 ns at the fast corner, from the divided output under Results). STA breaks the ring's loop at enable/A, so the one path it times is the toggle of divide0 (Q through toggle0 to D). divide1 to divide3 are clocked from register outputs, which STA treats as data. Their toggle paths are the same as that of divide0 at 2, 4 and 8 times the period, and they are not timed. The ring frequency is checked by the testbench alone.

OUT is loaded with 10330 fF, the capture register's load on SOUT. This is 10 pF of board and 0.33 pF for the pad pin, which ``python -m figtox.registers.padload`` holds above the capacitance of the kit's pad netlist (0.24 to 0.32 pF). OUT is given no output delay. divide3 is clocked from a register output, so no clock that STA knows reaches OUT, and an output delay would time nothing.

Layout
------

The ring oscillator is placed and routed by block/flow.tcl, as the library manual describes under Routed designs, at 0.55 utilisation and 0.7 placement density. CLOCK_PORT is empty and CLOCK_TREE is 0, so no clock tree is built. The clock that the SDC declares on stage30/Y is still propagated, and the flow prints and checks its slacks at every corner. The netlist comparison finds all 40 source instances pin by pin in the final netlist, and the flow adds fills only.

.. list-table::
   :header-rows: 1

   * - Figure of the routed block
     - Value
   * - Die
     - 48.48 x 47.04 um (2280.5 um2), the guard rings included
   * - Core
     - 39.84 x 35.28 um, six rows of 83 sites
   * - Logic cells
     - 34 INV, 1 NAND2, 4 dff, 1 buf_16 (731 um2)
   * - Fills
     - 9 figtox_fill_1, 115 figtox_fill_2 (12 of them at row ends)
   * - Utilisation
     - 52%
   * - Antenna violations
     - 0 nets

The core falls below 55% because the flow adds four sites to every row for the fills at the row ends. These figures come from the flow of the run named under Results.

Bench
-----

benches/ringosc.sp holds RESET_B low until 2 ns and EN low until 50 ns, and the run ends at 450 ns. OUT is loaded with 0.33 pF for the pad pin and 10 pF for the board, the values of figtox/padout.py that the capture bench also uses. The time step is capped at 100 ps. ngspice uses the KLU solver with 0.01 fF on every node (``cshunt=1e-17``), so that trapezoidal steps do not stall at the fast corner. The deck writes EN and OUT to ringosc.txt, and ``python -m figtox.ringosc.bench ringosc.txt --vdd VDD`` prints the figures.

An edge is counted when a signal passes from within 10% of one rail to within 10% of the other, and is timed where it crosses VDD / 2. Through figtox_buf_16 into the pad and the board, OUT passed from 10% to 90% of VDD in 3.3 to 7.6 ns in the run named under Results, the rise at the slow corner being the longest. That is under a fifth of the half period at every corner, so OUT still swings from rail to rail.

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

After EN rises, OUT first rises 8 ring periods later and then every 16. At least three rising edges (two periods) are required, and 450 ns gives three down to a divided frequency of about 6.3 MHz, which is 54% of the routed ring's slow-corner figure. A ring that ran while EN was low would raise OUT 8 of its periods after RESET_B rises, about 42 ns later at the slow corner, so the 48 ns between RESET_B and EN show whether EN holds the ring. The script fails when OUT moves while EN is low, when EN never rises, when fewer than three rising edges follow, and on a missing or garbled file.

Results
-------

The figures below come from ``taskset -c 4-5 signoff run signoff/ringosc.toml`` on commit f8d3644, after ``make design DESIGN=ringosc`` and ``make rings-ringosc`` (2026-12-21, on two cores of the 8-core machine shared with other work). Signoff extracted build/block/ringosc/6_final.gds, the guard rings included, with its wiring capacitance (175 fF) and no resistance, and ran benches/ringosc.sp on it at each corner with OUT loaded by the pad and the board. The run passed every check. DRC found no violation and LVS matched 188 devices and 5 ports. The slacks are those that the flow printed in the same build, for the toggle path of divide0 under the 2.0 ns clock, with wiring estimated from the global routes. The Liberty estimate is the hand estimate below, taken from the committed Liberty file of each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
     - Limit
   * - ringosc.divided_mhz
     - 18.029
     - 11.686
     - 25.400
     - 1 to 50 MHz
   * - Liberty estimate (MHz)
     - 21.92
     - 14.89
     - 29.78
     -
   * - OUT from 10% to 90% of VDD, rise and fall (ns)
     - 4.8 and 3.9
     - 7.6 and 5.8
     - 3.3 and 3.0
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
   * - Bench wall time (s)
     - 90
     - 70
     - 113
     -

At the slow corner OUT gave four whole periods within the run. The ring runs 5 to 7% faster than in the CI run of commit c43d068 (16.975, 11.161 and 23.775 MHz). This run does not show which change since that commit, the new placement among them, brought the difference.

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
     - 55.2
     - 66.4
     - 121.7
   * - stage1
     - 5.60
     - 53.8
     - 43.9
     - 97.7
   * - stage2 to stage29, 28 stages
     - 5.60
     - 46.1
     - 43.3
     - 2504.3
   * - stage30
     - 11.07
     - 66.1
     - 61.5
     - 127.5
   * - Ring period
     -
     -
     -
     - 2851.2

In the middle of the ring the input slews settle at 34.6 ps (falling) and 40.6 ps (rising), and each inverter takes 89.4 ps for a rise and a fall. The NAND2's slower edges lengthen stage1 and stage2 a little (97.7 and 90.1 ps). The ring then runs at 1 / 2851.2 ps = 350.7 MHz, and the divided output at 350.7 / 16 = 21.92 MHz.

The estimate leaves out the wiring, so it is compared with the bench on the schematic, which has none. At the typical corner the bench gave 19.464 MHz on the schematic written by ``python -m figtox.routed.blocknet --netlist block/ringosc/ringosc.v --out build/ringosc_schematic.spice`` (ngspice-45, one thread, 2026-12-20), and the estimate lies 13% above it. tests/test_ringosc.py computes the estimate again from the typical Liberty file and requires it to lie within a factor of 1.5 of that figure, which passes this difference and fails an error of a factor of 2. The estimate lies 22% above the routed ring's figure, whose wiring it leaves out.
