Current-cell array: layout
==========================

*Draft, to be merged into the manual next to the section Current-cell array (unit sizing and benches).*

figtox_dac_array is drawn by figtox/arraylayout.py from rules/sg13g2_hv.toml and the constants of
figtox/array.py. ``make array`` (or ``python -m figtox.arraylayout --out build/array``) writes
build/array/figtox_dac_array.gds and prints the placement map and each cell's centroid offset.
``python -m figtox.array schematic --out cells/figtox_dac_array.spice`` writes the committed schematic from the
weights and the same floorplan, not from the GDS, and tests/test_array.py requires the committed file to equal it.

Floorplan
---------

From top to bottom, inside one closed p+ ring:

#. the tile grid, 17 x 11 tiles of 8.64 x 7.84 um: 15 x 9 unit positions inside a ring of dummy tiles;
#. the bus field, one Metal2 line for each of EN[0], ENB_0, ... EN[14], ENB_14, on the 0.48 um track pitch
   (array.track), from 0.48 um to 14.4 um below the tiles;
#. one row of the row template, flipped so that its VDD edge faces the ring, holding the 15 figtox_inv_1 that
   make ENB_K from EN[K];
#. the p+ ring, and below it the pins.

The layout is 150.44 x 112.135 um with the ring and pins (16,870 um2), the tile grid 146.88 x 86.24 um.

Placement
---------

The unit grid is odd by odd, 15 columns (dx = -7 to 7) by 9 rows (dy = -4 to 4), counted in tiles from its
centre. Cell 14's single unit sits at the centre. Every other cell's positions add up to the centre exactly
in x and in y, so a linear gradient in either direction cancels in every cell:

* an even cell takes point-symmetric pairs (p, -p);
* an odd cell takes one triplet of positions that add up to zero, plus pairs. The triplets come in mirror
  images: cells 1 and 2 share one triplet and its mirror image, as do cells 3 and 8 and cells 10 and 11.
  Cell 13 has only its triplet, and its mirror image is left to the reference and two dummies;
* the pairs are dealt along a serpentine scan of the upper half of the grid, each cell in turn in proportion to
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

``python -m figtox.array placement`` prints the same map and each cell's offset in tiles, and the layout
generator prints each cell's offset in um from the drawn tile positions; tests/test_array.py requires both to
be zero for all 15 cells, each cell to hold exactly O_K units, and no position to be used twice.

Tile
----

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
-------------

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
-------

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

Ports
-----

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

The schematic's port order is EN[0] to EN[14], IOUT, IOUTB, IREF, VDD, VSS. Text labels name every
TAIL_K_J (Metal1, on the tail strap of unit J of cell K) and ENB_K (Metal2, on its bus line) in the top cell.

Sign-off
--------

``signoff run signoff/structures.toml --only drc,lvs,pex`` passes on figtox_dac_array: no DRC violation, 591
devices and 20 ports matched in the port order of the configuration, and an extraction with 2832 fF of wiring
capacitance. ``python -m figtox.ringcheck`` finds no marker and a least gap of 1.000 um, which ``make test``
requires. The fault array_miswired_unit of signoff/structures.toml wires one unit of cell 8 to another cell's
tracks, and the sign-off requires LVS of the array to catch it.

Known limits
------------

* LVS drops devices whose terminals are all on one net, on both sides, so it cannot see a dummy that is missing.
  A dummy whose tie is broken does fail.
* The extraction has no wire resistance (parasitics "c"). The VSS rails carry each row's unit currents to the
  ring, and the IOUT and IOUTB lines 0.2 um wide carry up to 150 uA each, so the drop along them is in no
  bench. A rough estimate (110 mohm/sq of the kit's extraction rules, 150 uA a row fed from both ends) gives
  0.7 mV at the middle of a rail, about 0.2% of a unit's current. That profile is symmetric, not linear, so the
  placement does not cancel it, but even in the largest cell it comes to about 0.03 unit.
* The tiles are 8.64 um wide because a column can hold units of nine cells, each needing two tracks; the
  devices take about 2 um of that width.
* The unit source size is provisional until the sizing study; the generator follows SOURCE in figtox/array.py.
