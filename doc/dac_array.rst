Current-cell array
==================

figtox_dac_array is the weight test structure of the DAC. Its 15 current cells hold 6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3 and 1 unit sources (cells 0 to 14, 126 units in all), the cosine weights of the reference paper, section III. Every unit is an sg13_hv_nmos source with a switch pair of its own. Switch A passes the unit's current to IOUT while EN[K] is high, and switch B passes it to IOUTB while ENB_K, the output of the cell's inverter, is high. Each source sees the same drain voltage whichever output takes its current, so a cell's current does not depend on the other cells. All sources mirror one diode-connected reference device of their own size, and 10 uA into IREF sets a unit current of 10 uA.

The array is drawn by ``python -m figtox.array.layout`` from rules/sg13g2_hv.toml and the constants of figtox/array/schematic.py. ``make array`` writes build/array/figtox_dac_array.gds and prints the placement map and each cell's centroid offset. ``python -m figtox.array.schematic schematic --out cells/figtox_dac_array.spice`` writes the committed schematic from the weights and the same floorplan, not from the GDS, and tests/test_array.py requires the committed file to equal it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - EN[0] to EN[14]
     - in
     - high steers cell K to IOUT, low to IOUTB
   * - IOUT
     - out
     - current of the enabled cells, into the array
   * - IOUTB
     - out
     - current of the other cells, into the array
   * - IREF
     - in
     - 10 uA into the reference device's drain and gate
   * - VDD, VSS
     - supply
     -

The schematic's port order is EN[0] to EN[14], IOUT, IOUTB, IREF, VDD, VSS, which signoff/dac_array.toml also gives.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W / L (um)
     - Count
   * - reference
     - sg13_hv_nmos
     - 1.0 / 4.0
     - 1
   * - unit source
     - sg13_hv_nmos
     - 1.0 / 4.0
     - 126
   * - switch A, switch B
     - sg13_hv_nmos
     - 1.0 / 0.45
     - 126 each
   * - inverter
     - sg13_hv_nmos, sg13_hv_pmos
     - 1.0 / 0.45, 2.0 / 0.40
     - 15 each

Unit source
~~~~~~~~~~~

The unit is sized from the kit's mismatch parameters for sg13_hv_nmos, which shift the threshold by 7 mV / sqrt(W L), scale the mobility by 0.5% / sqrt(W L) (W and L in um) and move W and L by 3 nm each, all as one sigma of a Gaussian. A saturated unit's relative current sigma is then the root sum of squares of gm/Id x 7 mV / sqrt(W L), 0.5% / sqrt(W L), 3 nm / W and 3 nm / L. ``python -m figtox.array.pelgrom`` reads these parameters from the kit, checks that the kit's model applies them in this form, and simulates one unit beside the reference at each corner, with its switches and its output at 1.65 V, for its current, its drain voltage and its gm/Id (from 1 mV either side of its gate voltage).

A ratio I_K / (O_K x FS / 126) moves by the cell's unit errors and, through the full scale, by those of every unit. With independent units of relative sigma s, its sigma is s x sqrt((1 / O_K) (1 - O_K / 126)). The reference's own error scales every unit alike and leaves the ratios unchanged. The limits of the array_ratio rows are 0.03 / sqrt(O_K), so the one-unit cell 14 asks the most of the unit, and a unit sigma below 2.59% keeps every estimate within 0.86 of its limit. The margin of 0.86 allows for the 5% uncertainty of a sigma taken over 200 samples.

At a gm/Id of 2.277 /V, the 1.0 / 4.0 um unit has a sigma of 0.891%, made of 0.797% from the threshold, 0.25% from the mobility, 0.30% from the width and 0.075% from the length. It puts every ratio's estimate at 0.28 to 0.30 of its limit, which leaves room for gradients across the array that the kit's mismatch model does not hold. Smaller units would also meet the limits but save less than 400 um2 of gate in all. The estimate leaves out the switches, whose mismatch moves a unit's drain voltage and so its current only through the source's output conductance.

Layout
------

Floorplan
~~~~~~~~~

The array holds, from top to bottom inside one closed p+ ring, the parts below.

#. The tile grid, 17 x 11 tiles of 8.64 x 7.84 um, which holds 15 x 9 unit positions inside a ring of dummy tiles.
#. The bus field, one Metal2 line for each of EN[0], ENB_0, ... EN[14], ENB_14, on the 0.48 um track pitch
   (array.track), from 0.48 um to 14.4 um below the tiles.
#. One row of the row template, flipped so that its VDD edge faces the ring, holding the 15 figtox_inv_1 that
   make ENB_K from EN[K].
#. The p+ ring, and below it the pins.

The layout is 150.44 x 112.135 um with the ring and pins (16,870 um2), the tile grid 146.88 x 86.24 um.

Placement
~~~~~~~~~

The unit grid is odd by odd, 15 columns (dx = -7 to 7) by 9 rows (dy = -4 to 4), counted in tiles from its
centre. Cell 14's single unit sits at the centre. Every other cell's positions add up to the centre exactly
in x and in y, so a linear gradient in either direction cancels in every cell.

* An even cell takes point-symmetric pairs (p, -p).
* An odd cell takes one triplet of positions that add up to zero, plus pairs. The triplets come in mirror
  images. Cells 1 and 2 share one triplet and its mirror image, as do cells 3 and 8 and cells 10 and 11.
  Cell 13 has only its triplet, and its mirror image is left to the reference and two dummies.
* The pairs are dealt along a serpentine scan of the upper half of the grid, each cell in turn in proportion to
  the pairs that it still needs (a smooth weighted round robin), so that every cell is spread over the grid.

The reference device takes the free position nearest the centre, (2, 0). The eight other free positions hold
dummies. The map below gives the cell number at each position, R for the reference and a dot for a dummy
(the ring of dummy tiles around it is not shown).

====== === === === === === === === === === === === === === === ===
dy/dx   -7  -6  -5  -4  -3  -2  -1   0   1   2   3   4   5   6   7
====== === === === === === === === === === === === === === === ===
4        4   5   1   1   2   3   6   8   7   9   2   0   .   .  13
3       11   5   4   9   7  10   6   3   2   1   5   4  12  10   8
2        0   3   .   8   1   2   3   6   7  11   4   5   9   3  10
1        2   1   9  11   8   .   0  12   5   4   7   6   3   2   1
0        2   5   4   7   6  13   3  14   3   R   6   7   4   5   1
-1       1   2   3   6   7   4   5  12   0   .   8  10   9   1   2
-2      10   8   9   5   4  10   7   6   3   2   1   8   .   8   0
-3       8  10  12   4   5   1   2   3   6  11   7   9   4   5  11
-4       .   .  13   0   1   9   7   3   6   3   2   2   1   5   4
====== === === === === === === === === === === === === === === ===

``python -m figtox.array.schematic placement`` prints the same map and each cell's offset in tiles, and the layout
generator prints each cell's offset in um from the drawn tile positions. tests/test_array.py requires both to
be zero for all 15 cells, each cell to hold exactly O_K units, and no position to be used twice.

Tile
~~~~

Every tile is the same drawing moved by a whole number of tile pitches, so a cell's drawn centroid is its grid
centroid. Heights are from the tile's lower edge, where the substrate tie stripe and VSS rail lie.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Drawn
     - Set by
   * - Tie stripe and rail
     - p+ Activ 0.36 um high centred on the edge, contacts at 0.48 um, Metal1 rail 0.44 um
     - tie.height, tie.pitch, rail.width
   * - Unit source
     - Activ 1.0 um wide from 0.39 to 5.07 um; VSS contact row at 0.54 um, gate 4.0 um long from 0.73 to
       4.73 um, TAIL contact row at 4.92 um; gate contact (IREF) on the poly beside the Activ
     - SOURCE, pSD.d, pSD.j1, Cnt.f, Cnt.e
   * - Switch pair
     - one Activ 1.0 um high from 5.32 to 6.32 um: IOUTB column, ENB gate, TAIL column, EN gate, IOUT column,
       gates 0.45 um long on a 0.83 um pitch; gate contacts at 6.60 um
     - SWITCH, Gat.d, Gat.c, Cnt.e, M1.b
   * - Metal1
     - VSS row to the rail, TAIL row strapped up the chain's TAIL column, a column strap under each output
       via, risers from the gate contacts
     - M1.a, M1.c1, V1.c, V1.c1
   * - Metal2
     - IREF line at 2.905 um, IOUTB at 5.495 um, IOUT at 6.145 um (along the whole tile row), EN stub at
       6.775 um and ENB stub at 7.255 um from the gate risers to the cell's tracks
     - Mn.a, Mn.b, Mn.d, array.track
   * - ThickGateOx
     - one rectangle over the whole tile grid and its stripes, TGO.a past the outermost Activ
     - TGO.a
   * - Size
     - 8.64 um wide (18 tracks, twice the most cells in one column) and 7.84 um high
     - array.track, M1.e

A dummy tile draws the same devices under one Metal1 plate from rail to rail, which ties every terminal to
VSS. The reference tile joins its TAIL row to its gate contact and the IREF line, and its switch pair is tied
to VSS like a dummy's.

Taps and ring
~~~~~~~~~~~~~

* A substrate tie stripe runs under the VSS rail at each of the 12 tile row edges, over the full width of the
  grid, so no nFET of the grid lies more than 4 um from a tie (LU.b allows 20 um).
* The inverter row has the row template's p+ stripe under its VSS rail and its n+ stripe under VDD in the
  NWell.
* The closed p+ ring is GR.width (0.48 um) wide, GR.gap (1.0 um) outside the outermost Activ, NWell and
  ThickGateOx, with pSD past it by pSD.c1, Metal1 of its own width and contacts along its centre line at no
  more than the tie pitch, one on every corner. Every VSS rail, the inverter row's included, runs on to the
  ring's Metal1 at both sides. There is no NWell ring around the array.

The schematic has a ptap1 for each of the 12 grid stripes (146.88 x 0.36 um), a ptap1 and an ntap1 for the
inverter row (129.6 x 0.36 um) and a ptap1 for the ring (its centre line, 521.05 um, by GR.width).

Routing
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Layer
     - Carries
   * - Metal1
     - the tiles' devices, the VSS rails, the dummies' plates, the ring
   * - Metal2
     - along each row of units: IREF, IOUTB and IOUT; the EN and ENB stubs of each tile; the 30 lines of the
       bus field; the inverters' pads; the VDD strap
   * - Metal3
     - EN and ENB tracks: in each tile column, two tracks for each cell that has a unit in that column, on the
       0.48 um pitch, from the topmost unit down to the cell's bus line; the pair of the cell whose inverter
       stands under that column goes on to the inverter (ENB to its output, EN through its input down to
       the EN pin). The collectors of IREF and IOUTB over the left dummy column and of IOUT over the right one,
       2.0 um wide (array.collector), join the row lines through Via2 and run down to their pins

Each cell's inverter stands under one column that holds a unit of that cell, one inverter to a column
(columns 1 to 15), so the inverter's input and output lie under the cell's own two tracks.

Pins
~~~~

Every pin reaches array.pin (1.0 um) below the p+ ring, except VSS, which is pinned on the ring's Metal1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - EN[0] ... EN[14]
     - Metal3
     - bottom edge, under the column of each cell's inverter
   * - IOUT
     - Metal3, 2.0 um
     - bottom right, under the right dummy column
   * - IOUTB, IREF
     - Metal3, 2.0 um
     - bottom left, under the left dummy column
   * - VDD
     - Metal2, 2.0 um
     - bottom left, below the inverter row's VDD rail
   * - VSS
     - Metal1
     - on the ring's lower side, at its left end

Text labels name every TAIL_K_J (Metal1, on the tail strap of unit J of cell K) and ENB_K (Metal2, on its
bus line) in the top cell, so the benches probe them on the extracted netlist as well.


Benches
-------

Both benches drive 10 uA from VDD into IREF and hold IOUT and IOUTB at 1.65 V with voltage sources. ``python -m figtox.array.deck`` writes benches/array_sum.sp and benches/array_mc.sp, which list the 126 tail nets, and tests/test_arraybench.py fails when the committed benches differ from it.

array_sum
~~~~~~~~~

benches/array_sum.sp runs an operating point with EN[0] to EN[K] high for K = 0 to 14, writes each point's enables, complements and output currents to array_sum.txt, and writes the 126 tail voltages and VSS at full scale to array_tails.txt. It sets each enable to VDD or 0 with ``alter`` between operating points in one ngspice run, and the supply reaches its control block through ``.csparam``, since that block cannot read ``.param`` values. ``python -m figtox.array.sums array_sum.txt array_tails.txt --vdd VDD`` prints the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - full_scale_ua
     - IOUT with every cell enabled
     - 1134 to 1386 uA
   * - worst_error_lsb
     - largest difference between IOUT with cells 0 to K enabled and the cumulative weight, in units of the same run's full scale over 126
     - at most 0.25
   * - tail_vds_min_v
     - least tail voltage against VSS at full scale, the least drain-source voltage of any unit source
     - at least 0.8 V

All units are alike on the schematic, so there the sums differ from the weights only by the solver's tolerance. tests/test_arraysum.py runs the bench on the schematic at the typical corner and requires cells 0 to 3 and the full scale to give 45 and 126 times the current of the one-unit deck of ``python -m figtox.array.pelgrom``, within 0.01%. The full scale lies about 0.1% above 126 x 10 uA because the units' drains sit near 1.61 V and the reference's at its gate voltage of 1.51 V. Switch A, its gate at VDD, stays in its linear region, so a tail sits some 35 mV below the output at the typical corner and 95 mV below it at the slow corner.

array_mc
~~~~~~~~

benches/array_mc.sp runs one mismatch sample. Code K enables cell K alone for K = 0 to 14, and code 15 every cell, written to array_mc.txt. The enables come from behavioural sources of the code, which a dc sweep steps from 0 to 15, so that each point starts from the last one's solution. ``python -m figtox.array.montecarlo array_mc.txt --vdd VDD`` prints ratio_0 to ratio_14, each I_K / (O_K x FS / 126) of the same run. The array_ratio rows judge their sigma over 200 samples at the typical corner.

The page Current-cell array: Monte Carlo gives every ratio's sigma beside its limit and its estimate. It is written from a signoff report by ``python -m figtox.array.report build/signoff/dac_array/report.json --out doc/array.rst``.

Checks of the post scripts
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both scripts fail unless every enable and complement lies within 10% of the rail that its step asks for, and unless the holding sources deliver current into the array, which ngspice prints as negative. IOUT + IOUTB must stay within 10 ppm of the first step's sum in array_sum, and the cells alone must add up to the full scale within 10 ppm in array_mc. A sample whose mismatch were drawn again at each operating point would fail the latter. A missing or garbled file fails.

Fault
-----

The fault array_miswired_unit of signoff/dac_array.toml wires unit 4 of cell 8 to the EN and ENB tracks of another cell in its column, so that cell 8 loses a unit and the other gains one. The layout is drawn again with the fault and the schematic is left as it is, and LVS of the array must catch it.

Results
-------

The figures below come from ``signoff run signoff/dac_array.toml`` in ``bash .ci/run`` on a clean clone of commit c43d068 (2026-12-20, on 8 cores shared with other work), on the extracted array with wiring capacitance and no resistance. The run passed every check. DRC found no violation, LVS matched 591 devices and 20 ports in the port order of the configuration, and extraction gave 2832 fF of wiring capacitance. LVS caught array_miswired_unit, and the lane's guard-ring check found no marker and a least gap of 1.000 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
     - Limit
   * - array_sum.full_scale_ua
     - 1261.3433
     - 1258.2392
     - 1263.5209
     - 1134 to 1386
   * - array_sum.worst_error_lsb
     - 8.05e-9
     - 5.82e-7
     - 8.15e-9
     - at most 0.25
   * - array_sum.tail_vds_min_v
     - 1.61443
     - 1.55449
     - 1.63185
     - at least 0.8

Every array_ratio row passed at the typical corner. The greatest sigma against its limit is that of ratio_0, 0.00391 or 0.319 of its limit, and the page Current-cell array: Monte Carlo gives all fifteen.

Limits of the checks
--------------------

* LVS drops devices whose terminals are all on one net, on both sides, so it cannot see a dummy that is missing.
  A dummy whose tie is broken does fail.
* The extraction has no wire resistance. The VSS rails carry each row's unit currents to the ring, and the
  IOUT and IOUTB lines 0.2 um wide carry up to 150 uA each, so the drop along them is in no bench. A rough
  estimate (110 mohm/sq of the kit's extraction rules, 150 uA a row fed from both ends) gives 0.7 mV at the
  middle of a rail, about 0.2% of a unit's current. That profile is symmetric, not linear, so the placement
  does not cancel it, but even in the largest cell it comes to about 0.03 unit.
