FIGTOX cell library
===================

FIGTOX cells are static CMOS gates on the 3.3 V thick-oxide devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). Every cell is drawn on one row template, carries its own substrate and well ties, and abuts any other cell in either flip. Rows need no tap cells and no end cells.

Row template
------------

The site is FigtoxHvSite, 0.48 um wide (the Metal2 track pitch of the kit's technology LEF) and 5.88 um high (14 Metal1 tracks of 0.42 um), of class CORE with symmetry Y. Rows are placed alternately N and FS, so neighbouring rows share their rails, tie stripes and NWell.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Item
     - Drawn
     - Set by
   * - Rails
     - VSS at the bottom and VDD at the top edge, Metal1, 0.44 um wide, centred on the edge
     - rail.width
   * - Tie stripes
     - p+ under VSS, n+ under VDD, 0.36 um high, over the full cell width, with contacts on a 0.48 um pitch aligned to the site grid
     - tie.height, tie.pitch, LU.c1, LU.d1, Cnt.b
   * - Tie implants
     - pSD 0.03 um past the p+ stripe and 0.19 um past each side edge, NWell past the n+ stripe
     - pSD.c1, NW.e
   * - ThickGateOx
     - from 0.45 um to 5.43 um, over the full width and 0.19 um past each side edge
     - TGO.b, TGO.f
   * - nFET Activ
     - 0.79 um to 1.79 um (1.0 um)
     - TGO.c, mos.wn
   * - NWell
     - from 2.41 um to past the top edge, 0.515 um past each side edge
     - NW.d1, NW.c1, Act.b
   * - pFET Activ
     - 3.09 um to 5.09 um (2.0 um), at least 0.105 um inside each side edge
     - TGO.c, mos.wp, Act.b
   * - pFET implant
     - pSD from 2.69 um to 5.49 um, 0.19 um past each side edge
     - pSD.i1, pSD.j1, pSD.d1
   * - Boundary
     - prBoundary, equal to the LEF SIZE
     -

The oxide overhang is (TGO.f - 0.48) / 2, so a lone one-site fill meets TGO.f and cells in a row merge into one unbroken band. Between flipped rows the two bands face each other across a tie stripe, 0.90 um apart at the VSS edge and 1.02 um apart at the VDD edge, which clears TGO.e. The NWell overhang keeps NW.c1 around a pFET at the end of a row.

Every dimension comes from rules/sg13g2_hv.toml. Kit rules in that table name their key in the kit's DRC rule table and are compared with it at every build. Policy values state the kit rules they rest on, and the loader stops when a policy value lies below a least rule or above a greatest one. LU.c1 and LU.d1 have no key in the kit's table and cite the SG13G2 Layout Rules, section 7.2.2. Seal.f is 3.0 um in the kit's table and 1.00 um in the SG13G2 Layout Rules, section 6.10, and the table's value is used.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Size (um)
     - Area (um2)
   * - figtox_inv_1
     - Y = !A
     - 3
     - 1.44 x 5.88
     - 8.467
   * - figtox_nand2_1
     - Y = !(A & B)
     - 5
     - 2.40 x 5.88
     - 14.112
   * - figtox_nor2_1
     - Y = !(A | B)
     - 5
     - 2.40 x 5.88
     - 14.112
   * - figtox_xor2_1
     - X = A ^ B
     - 10
     - 4.80 x 5.88
     - 28.224
   * - figtox_therm2_1
     - R1 = A1 | A2, R2 = A1, R3 = A1 & A2
     - 18
     - 8.64 x 5.88
     - 50.803
   * - figtox_cellctl_1
     - SA = !(M & (N | (R & C))), SB = !M & (N | (R & C))
     - 18
     - 8.64 x 5.88
     - 50.803
   * - figtox_tie_1
     - HI = 1, LO = 0
     - 3
     - 1.44 x 5.88
     - 8.467
   * - figtox_buf_1
     - X = A
     - 5
     - 2.40 x 5.88
     - 14.112
   * - figtox_buf_4
     - X = A
     - 10
     - 4.80 x 5.88
     - 28.224
   * - figtox_dff_1
     - Q = D at the rising edge of CLK, RESET_B low clears Q
     - 29
     - 13.92 x 5.88
     - 81.850
   * - figtox_fill_1
     - row fill
     - 1
     - 0.48 x 5.88
     - 2.822
   * - figtox_fill_2
     - row fill
     - 2
     - 0.96 x 5.88
     - 5.645

Every nFET is 1.0/0.45 um and every pFET 2.0/0.40 um, the least lengths of the two devices (Gat.a3, Gat.a4). figtox_xor2_1 is a NOR2 feeding an AOI21, X = !((A & B) | !(A | B)), in ten devices on unbroken diffusions. Its output cuts the space between the device rows in two, so the two B gates are joined on Metal2, which the LEF gives as part of pin B.

figtox_therm2_1 is one slice of the thermometer decoder of Table 1 of the reference paper, A1 being the more significant bit. R1 and R3 come from a NOR2 and a NAND2 through inverters, and R2 from A1 through two inverters. Its A1 pin reaches the first of those inverters on Metal2. figtox_cellctl_1 controls the switch pairs of one current cell: R is the row's thermometer bit, N the next row's bit, C the column's bit and M the sign of the phase word. The cell is selected when N | (R & C). With M low, pair A is on and pair B follows the selection. With M high, pair B is off and pair A is the complement of the selection, so the negative half of the sine mirrors the positive half (section III of the reference paper). An AOI21 forms the inverse of the selection, which reaches the NOR2 of SB on Metal2. figtox_tie_1 holds HI and LO through a split gate, each output driving the other device's gate.

figtox_buf_1 is two single-finger inverters in series that share the supply column of each device row. Its internal node crosses above the input pad to the second gate. figtox_buf_4 is an input inverter of one finger driving an output inverter of four parallel fingers, with the five gates on one unbroken diffusion in each device row. The single input finger keeps the input capacitance at that of figtox_inv_1, and the internal node has a fanout of four. The internal node reaches the four output gates on a track between the output's drain tracks, which meet beyond the last gate, so the cell needs no Metal2. In both buffers the A pin reaches down between the first inverter's contact columns to meet the Metal1 area rule (M1.d).

figtox_dff_1 is a static flip-flop with an asynchronous clear, in 28 devices. Two inverters make CLKB and CLKI from CLK. The master is a clocked inverter from D that is on while CLK is low, an inverter from its node A to B, and a clocked inverter from B back to A that is on while CLK is high. The slave is a transmission gate from B to C that is on while CLK is high, a NAND2 of C and RESET_B, and a clocked inverter from the NAND2's output back to C that is on while CLK is low. Q is the inverse of the NAND2's output. RESET_B acts on both latches without an inverter. In the master a pFET pulls A high while an nFET in series with the pull-downs of both clocked inverters cuts them off, and in the slave the NAND2 holds its output high. D drives only gates, so its load does not depend on the clock and the master's node never reaches the pin.

The four clocked gates are split gates. CLKB reaches them on poly lanes that run between each tie stripe and the end caps of the gates beside it, and enters both lanes through a contact next to the CLK inverter. The gates that the lanes pass keep their end caps Gat.b clear of them. CLKI reaches the master's input clock gate on Metal1 and crosses A and C on poly bridges between the device rows, and from the master to the transmission gate on the lower lane. The two RESET_B gates lie on either side of B and C and are joined on Metal2, which the LEF gives as part of pin RESET_B. The cell has no Liberty view yet, and the specify block of its model holds placeholder values.

Every pin other than these Metal2 jumpers is Metal1. Inputs are 0.26 um wide for a Via1 landing and the output runs the height of the device rows. Each cell has a layout module (figtox/cells), a schematic with its ptap1 and ntap1 ties (cells/NAME.spice), a Verilog model (cells/NAME.v), a LEF view (lef/) and a Liberty view at each corner (lib/).

Antenna figures
---------------

figtox/lef.py gives every input pin an ANTENNAGATEAREA and every output pin an ANTENNADIFFAREA, in um2, ahead of its PORT. Both are traced in the layout by KLayout's netlist extraction, from the pin's Metal1 and Metal2 through Via1 and Cont. The gate area is the GatPoly over Activ of every gate so reached, and the diffusion area is the Activ outside GatPoly that the pin's contacts land on. The writer stops when an input reaches no gate or an output no diffusion, and supply pins carry no figure. Pin B of figtox_xor2_1 counts the gates on both sides of its Metal2 jumper, 2.5 um2 in all. The figures of figtox_inv_1 below come from ``make gds lef`` of 2026-12-20. Each drain runs 0.34 um from its gate, the sum of Cnt.f, Cnt.a and Cnt.c.

.. list-table::
   :header-rows: 1

   * - Pin
     - LEF figure
     - Area (um2)
     - Drawn
   * - A
     - ANTENNAGATEAREA
     - 1.25
     - nFET channel 1.0 x 0.45 um and pFET channel 2.0 x 0.40 um
   * - Y
     - ANTENNADIFFAREA
     - 1.02
     - nFET drain 0.34 x 1.0 um and pFET drain 0.34 x 2.0 um

Characterisation
----------------

The Liberty files are written by figtox/characterise.py from ngspice runs on the netlist that ``signoff extract`` writes from each layout, with the kit's models at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Wiring
   * - typ_3p3V_25C
     - tt
     - 3.3
     - 25
     - typ
   * - slow_3p0V_125C
     - ss
     - 3.0
     - 125
     - wcs
   * - fast_3p6V_m40C
     - ff
     - 3.6
     - -40
     - bcs

Delay, output slew and energy tables are 8 x 8, indexed by input slew and output load. Delays are measured from 50% of the input to 50% of the output, and slews between 20% and 80%, with a straight input ramp. Energy is taken from the supplies, less the load's CV2 where the output charges it. Pin capacitance is the charge over the swing, the greater of both edges and every side state, and leakage is given for every input state.

.. list-table::
   :header-rows: 1

   * - Index
     - Points
   * - Input slew (ns)
     - 0.02, 0.06, 0.16, 0.4, 0.8, 1.4, 2.2, 3.0
   * - Load (fF)
     - 1, 2.2, 4.5, 9, 20, 50, 130, 300

The points lie closer at slow inputs and light loads, because the delay bends there. With a slow input and a light load the output switches while the input is still far from its threshold, so the falling delay of the inverter first rises with the input slew and then falls, and turns negative past about 1.5 ns at 1 fF.

Most arcs are switched from one state of the other inputs. An arc that several states can switch, such as B to X of figtox_xor2_1 with A low or high, has a timing group and an internal_power group for each state, with its ``when`` and its own sense (positive_unate or negative_unate), as the kit's XOR2 has. Every state is simulated over the whole grid. A default group without ``when`` follows them, with the arc's overall sense. Entry by entry, it holds the greatest delay, the greatest slew and the greatest energy over the states, each taken on its own, so a tool that does not read ``when`` is never optimistic. At 3 ns and 2.2 fF, for example, the falling X of figtox_xor2_1 from B has a slew of 90 ps with A low and 379 ps with A high, and a delay of 738 ps with A low and -159 ps with A high. Its default group gives 738 ps and 379 ps.

figtox_fill_1 and figtox_fill_2 are in every Liberty file with their area and supply pins, marked as fill cells that synthesis must not use and that no tool may resize, as the kit's fills are.

Each job is one cell, corner, arc edge and side state, or one pin's capacitance, or the leakage of one cell. One ngspice process runs the whole grid of a job, so the models are loaded once. Jobs are spread over as many workers as there are cores, each in its own folder with one ngspice thread. The longest jobs start first, so that no worker is left alone with a long job at the end. A job's length is estimated as the transistors of its netlist times its runs, and a run of the flip-flop counts twice for the set-up ahead of its test.

Flip-flop characterisation
--------------------------

figtox_dff_1 is characterised by figtox/sequential.py at the same three corners, on the netlist that ``signoff extract`` writes. Every run first sets the state that it needs. RESET_B is released at 0.2 ns, a clock pulse captures a high D where Q must start high, and the other pins then take their levels for the test. Edges of this set-up are 20 ps long, and the tested edges follow once Q has settled.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Index
     - How it is measured
   * - CLK to Q, rising_edge (delay, slew and energy)
     - clock slew and load, 8 x 8
     - D changed long before the clock edge
   * - RESET_B to Q, clear
     - reset slew and load, 8 x 8
     - the greater of CLK low and CLK high, entry by entry
   * - setup_rising and hold_rising of D, rise and fall
     - D slew and clock slew, 4 x 4
     - searched as below
   * - recovery_rising and removal_rising of RESET_B
     - RESET_B slew and clock slew, 4 x 4
     - searched as below
   * - min_pulse_width_high and _low of CLK, min_pulse_width_low of RESET_B
     - scalar, 20 ps edges
     - searched as below, the clear pulse with CLK low and high
   * - internal power of CLK
     - clock slew, 8 points
     - both edges with Q still, the greater of Q low and Q high
   * - leakage
     - every state of D, CLK, RESET_B and Q
     - one copy of the cell for each state, its storage nets set by .nodeset

The constraint index is 0.02, 0.16, 0.8 and 3.0 ns for both pins, four points of the delay index. Constraint runs drive a load of 4.5 fF. A setup, hold or recovery value passes when Q takes the value that the tested clock edge must capture no later than 1.1 times the clock-to-Q delay of an unconstrained capture after the clock crosses 50%, and stays there. A removal value passes when Q never crosses 50% after the tested clock edge. A pulse width passes when the capture of a high pulse, or of the rising edge after a low pulse, meets the same 10% limit, and a clear pulse passes when Q falls and stays low. A pulse narrower than its own edges fails without being simulated.

Each constraint table is searched row by row. The bracket of a point is 100 ps wide and centred on the result of the point in the row above, or on 0 in the first row. Both ends of every bracket are simulated first and must give one failure below and one pass above. A bracket whose ends agree is widened to twice its width on the side that needs it, and only its new end is simulated. After ten widenings the job fails with the bracket it last tried, as it does when the lower end passes and the upper one fails. The search then narrows the bracket until it is no wider than 0.1 ps, and the table holds the least value that passed. One ngspice process holds the cell for the whole search and takes each step's runs through a pipe, so the models are loaded once a job. The searches run at ngspice's default reltol (1e-3), because they compare runs of one deck with each other, which takes about a third less time than the tables' tighter setting.

Inside the bracket the search interpolates by regula falsi with the Illinois step. A trial that captures gets the figure (p - 0.1) / (p + 0.05), where p is the fraction by which its clock-to-Q exceeds the unconstrained delay, so the figure is 0 at the limit and negative where the trial passes. The push-out p bends sharply up towards the skew at which capture fails, while this figure is nearly straight in the skew around the limit. Of the offsets 0, 0.025, 0.05, 0.075 and 0.1 in the divisor, tried on the setup, hold and recovery tables at the typical corner, 0.025 and 0.05 took the fewest runs. The next trial is where the line through the figures of the two ends crosses 0, but at least 0.05 ps inside the bracket, so a good estimate closes the bracket in two steps. The figure of an end that stays for two steps running is halved. A trial that gives the wrong Q or none has no figure, nor has a capture more than 5% faster than the unconstrained one, and the next trial of a bracket with such an end is its middle. A bracket that four steps have not narrowed to a quarter is bisected as well. Removal trials, in which Q only glitches, and the clear pulse have no figure, so those searches remain bisections. The clock pulses use the capture figure.

The runs of the flip-flop's characterisation at its three corners, counted from the jobs' output files, are given below as runs a point, with the 8 unconstrained captures of each constraint job and the 2 wide pulses of each pulse job left out.

.. list-table::
   :header-rows: 1

   * - Search
     - Bisection
     - Interpolation
   * - setup_rise
     - 13.7
     - 10.4
   * - setup_fall
     - 13.4
     - 9.4
   * - hold_rise
     - 13.5
     - 11.1
   * - hold_fall
     - 13.0
     - 8.8
   * - recovery
     - 13.8
     - 10.2
   * - removal
     - 13.3
     - 13.3
   * - pulse widths
     - 12.8
     - 10.8

The whole characterisation of figtox_dff_1, 45 jobs at three corners, took 13.5 and 14.1 core-minutes in two runs with bisection and 11.8 and 12.2 in two runs with interpolation. Each was measured as user plus system time with ``taskset -c 4-7 /usr/bin/time -v python -m figtox.characterise --cells figtox_dff_1 --jobs 4`` on the same extracted netlist, on a machine shared with other work. The delay, clear, power and capacitance jobs, which do not search, took about two fifths of the job time with interpolation. The unit tests search one point of setup_rise at the typical corner both ways on the extracted netlist. Interpolation finds 113.016 ps in 12 runs there and bisection 113.086 ps in 14.

Where the push-out is nearly flat around the limit, ngspice's numerical noise at the search's reltol moves the clock-to-Q by up to about 0.1%, and the passing values then have gaps near the limit. Either search may stop at any edge of such a gap. Of the 297 searched figures of the three corners, 240 changed when the interpolation replaced bisection, by 0.035 ps in the median. The removal tables and the clear pulse, which are still bisected, did not change. The eight figures that moved by more than 0.5 ps are listed below, with the slews of the constrained pin and of the clock. Only the first differs by more than 1%. A scan in 0.2 ps steps passes that point from -16.6 ps up except for one failure at -15.6 ps, and the interpolation stopped just above that failure. The committed Liberty files still hold the figures of bisection.

.. list-table::
   :header-rows: 1

   * - Corner
     - Table
     - Slews (ns)
     - Bisection (ps)
     - Interpolation (ps)
   * - fast_3p6V_m40C
     - hold_fall
     - 3.0, 0.8
     - -16.60
     - -15.48
   * - fast_3p6V_m40C
     - hold_fall
     - 3.0, 0.02
     - -131.35
     - -130.21
   * - fast_3p6V_m40C
     - setup_fall
     - 0.16, 3.0
     - 167.58
     - 168.53
   * - fast_3p6V_m40C
     - setup_fall
     - 0.02, 3.0
     - 149.90
     - 149.26
   * - typ_3p3V_25C
     - recovery
     - 3.0, 0.02
     - 739.26
     - 734.28
   * - typ_3p3V_25C
     - recovery
     - 3.0, 0.16
     - 644.43
     - 646.33
   * - slow_3p0V_125C
     - recovery
     - 3.0, 3.0
     - 408.40
     - 407.65
   * - slow_3p0V_125C
     - hold_fall
     - 3.0, 0.02
     - -106.54
     - -105.91

Tables between grid points
--------------------------

``python -m figtox.midpoint`` simulates every delay and slew table of the typical Liberty at the middle of each square of its grid (49 points a table), with the characteriser's own bench, and compares the simulation with the table's bilinear interpolation. A table passes when every midpoint lies within 5% or 2 ps of ngspice, the tolerance of signoff's arcs check at grid points. A default group is compared with the greatest of its states. ``make test`` runs the check, which fails when a table misses and is not listed in lib/midpoint_misses.txt, and when a listed table passes or does not exist. The 7 x 7 grid of earlier builds missed by 13% on the inverter's falling delay at 2.15 ns and 4.64 fF.

In the run of 2026-12-20 on the ``make`` build of that day, 170 of 176 tables passed. The six that miss are listed below with their worst midpoint.

.. list-table::
   :header-rows: 1

   * - Table
     - Midpoint
     - Table (ps)
     - ngspice (ps)
   * - figtox_nor2_1 B to Y, A low, cell_fall
     - 2.6 ns, 14.5 fF
     - 23.1
     - 29.4
   * - figtox_xor2_1 B to X, A high, cell_fall
     - 2.6 ns, 14.5 fF
     - 73.3
     - 79.4
   * - figtox_therm2_1 A2 to R1, A1 low, cell_rise
     - 2.6 ns, 14.5 fF
     - 33.8
     - 36.1
   * - figtox_xor2_1 A to X, default, fall_transition
     - 0.11 ns, 6.75 fF
     - 78.3
     - 73.8
   * - figtox_xor2_1 B to X, default, cell_rise
     - 0.28 ns, 1.6 fF
     - 142.4
     - 133.6
   * - figtox_xor2_1 B to X, default, fall_transition
     - 0.11 ns, 6.75 fF
     - 76.6
     - 72.5

The first three lie in the bend at slow inputs and light loads. In the last three the slowest state changes between grid points, and the default table lies above both states, so it is pessimistic there.

Inverter figures
----------------

The figures below are printed by ``python -m figtox.datasheet --simulate typ_3p3V_25C``, run on lib/figtox_typ_3p3V_25C.lib and the extracted netlist of the ``make`` build of 2026-12-20. FO4 is the inverter driving four copies of its own input capacitance, at the slew that it makes itself, interpolated in the Liberty tables. The same point was simulated again in ngspice by the command's ``--simulate`` option.

.. list-table::
   :header-rows: 1

   * - Figure, typical corner
     - Value
   * - Input capacitance (A)
     - 5.60 fF
   * - FO4 load and slew
     - 22.4 fF, 121.9 ps
   * - FO4 delay, rising output
     - 135.7 ps (135.2 ps simulated again)
   * - FO4 delay, falling output
     - 119.2 ps (119.1 ps simulated again)
   * - Leakage, A low
     - 0.393 pW
   * - Leakage, A high
     - 0.880 pW

DDS front end
-------------

The cells are proven in a real block, the DDS front end (block/dds_frontend/dds_frontend.v). It contains a 6-bit phase accumulator and the decoder that turns the phase word W into the switch signals of the current cells. Every instance is named in the Verilog, so each survives the flow.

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
   * - SA
     - out
     - 15
     - switch pair A of cells 0 to 14
   * - SB
     - out
     - 15
     - switch pair B of cells 0 to 14
   * - SYNC
     - out
     - 1
     - high while W[4:0] are zero

The ports are listed in the Verilog in the order that OpenROAD writes them, so the schematic written from the source Verilog and the one written from the routed netlist have the same port order.

Six figtox_dff_1 hold the phase word W. At each rising edge of CLK they load W + FCW modulo 64, and RESET_B clears them. The adder is a ripple-carry adder of library cells. In bits 1 to 5 one figtox_xor2_1 forms the propagate signal W ^ FCW and a second one adds the carry in. The carry out of bits 1 to 4 is formed by three figtox_nand2_1 as !(!(W & FCW) & !(propagate & carry in)). Bit 0 has no carry in, so its sum is one XOR2 and its carry out a NAND2 and an inverter. Bit 5 has no carry out. The decoder's outputs are not registered in the block, to keep its bench short. The capture register of the chip top samples them.

The clock tree is not written in the Verilog. It is built from figtox_buf_4 by OpenROAD's clock-tree synthesis after placement, and the flow then legalises the placement again.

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

W[5] is the sign M and W[4] the quadrant. Four figtox_xor2_1 cells complement W[3:0] with W[4]. Two figtox_therm2_1 slices turn the upper and lower halves of the result into row bits R1 to R3 and column bits C1 to C3, and a figtox_tie_1 gives R0 = C0 = 1 and R4 = 0. The cell k = 4r + c of cells 1 to 14 is driven by a figtox_cellctl_1 with N = R(r+1), R = R(r), C = C(c) and M = W[5]. W[5] reaches those fourteen gates and the two inverters of cell 0 through a figtox_buf_4. Cell 0 stands outside the matrix, and both of its pairs are driven by !M through inverters. SYNC is built from NOR2 and NAND2 cells and leaves the block through a figtox_buf_1.

With the unit sources of the cells (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3 and 1), the sum of the weights of the pairs that are on runs from 132 units at W = 0 up to 252 and down to 0 at W = 47, and every word W and W + 32 add up to 252. The sum lies within 5 units of 126 + 126 sin(2 pi (W + 0.5) / 64) over all 64 words, as tests/test_decoder.py requires.

The front end is routed by block/flow.tcl as described under Routed designs below. Its constraints (block/dds_frontend/dds_frontend.sdc) set a 200 MHz clock on CLK, 0.1 ns of uncertainty, 0.5 ns of input and output delay at the ports, figtox_buf_1 driving the inputs and 20 fF on the outputs. The flow reads them with the kit's technology LEF, the library's LEF, its Liberty files at the three corners and the wire RC of the platform's setRC.tcl. It builds rows of FigtoxHvSite alternately N and FS, and sizes the core for 55% utilisation. A locked figtox_fill_2 stands at each row end and carries a Metal2 strap (VDD on the left, VSS on the right), because a strap over a logic cell would cover its Metal1 pins. The Metal1 rails follow the rows. Placement runs at a density of 0.7, so that legalising leaves one- and two-site gaps, and every gap is then filled with figtox_fill_1 and figtox_fill_2 to keep the ThickGateOx band unbroken. Signals are routed on Metal2 to Metal5. block/merge.py reads the routed DEF with the kit's layer map, merges the cells' GDS and writes the routed layout. ``python -m figtox.blocknet`` writes the block's schematic from OpenROAD's final netlist and the cells' schematics, fills included.

.. list-table::
   :header-rows: 1

   * - Figure of the routed block
     - Value
   * - Die
     - 73.92 x 70.56 um, with 4.32 um at each side and one row at the top and bottom for the guard rings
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
   * - Worst slack, setup and hold
     - 2.806 and 0.239 ns typical, 2.054 and 0.194 ns slow, 3.211 and 0.254 ns fast

The figures come from ``make block`` of the CI run of commit 93eb02f, 2026-12-20 (build/block/dds_frontend/flow.log and 6_final.def). The routed check of ``signoff run signoff/figtox.toml`` runs the kit's DRC and an LVS on the routed layout and confirms that it holds every row cell as now drawn. After detailed routing, block/flow.tcl runs OpenROAD's check_antennas on the routed nets, with the antenna rules of the kit's technology LEF and the cells' antenna areas. It prints the number of violating nets and stops unless that number is zero. It also stops when the technology LEF has no antenna rules or a placed cell has an input without ANTENNAGATEAREA, since check_antennas would pass such nets unseen. That run found no violating net. The flow then estimates the parasitics from the global routes, prints the worst setup and hold slack at each corner's Liberty, and stops when one is negative. Metal density of the block is not checked.

Routed designs
--------------

Every routed design has a folder of its own in block/, which holds its Verilog, its SDC and a config.mk. One OpenROAD script, block/flow.tcl, and one merge script, block/merge.py, serve all of them. ``make block`` builds every folder that contains a config.mk, and ``make design DESIGN=dds_frontend`` builds one once the layouts and LEF exist. The results of a design land in build/block/<design>/.

.. list-table::
   :header-rows: 1

   * - Key of config.mk
     - Front end
     - Ring oscillator
     - Meaning
   * - DESIGN_NAME
     - figtox_dds_frontend
     - figtox_ringosc
     - top module, also the name of the layout's top cell and of the schematic
   * - VERILOG_FILE
     - $(DESIGN_DIR)/dds_frontend.v
     - $(DESIGN_DIR)/ringosc.v
     - flat structural Verilog of library cells
   * - SDC_FILE
     - $(DESIGN_DIR)/dds_frontend.sdc
     - $(DESIGN_DIR)/ringosc.sdc
     - constraints, which may read CLOCK_PORT and CLOCK_PERIOD from the environment
   * - CORE_UTILIZATION
     - 0.55
     - 0.55
     - cell area over core area
   * - PLACE_DENSITY
     - 0.7
     - 0.7
     - target density of global placement
   * - CLOCK_PORT
     - CLK
     - (empty)
     - clock input, empty for a design without one
   * - CLOCK_PERIOD
     - 5.0
     - 2.0
     - clock period in ns, empty without a clock
   * - CLOCK_TREE
     - 1
     - 0
     - 1 builds a clock tree of figtox_buf_4 from CLOCK_PORT, 0 builds none
   * - DONT_TOUCH
     - (empty)
     - (empty)
     - instance and net patterns that the flow must leave as written

Every key must be set, and an unused one is left empty. DESIGN_DIR (block/<design>) and RESULTS_DIR (build/block/<design>) are set by the Makefile.

.. list-table::
   :header-rows: 1

   * - Result in build/block/<design>/
     - Written by
   * - 6_final.odb, 6_final.def, 6_final.v
     - block/flow.tcl
   * - flow.log, route_drc.rpt, antenna.rpt
     - block/flow.tcl
   * - merged.gds
     - block/merge.py
   * - 6_final.gds, guard_ring_ties.json
     - ``python -m figtox.guardring draw``
   * - <DESIGN_NAME>.spice
     - ``python -m figtox.blocknet``

A design is added by creating a folder in block/ with its Verilog, its SDC and a config.mk of the keys above. Its instances must be named and connected by name, because the schematic and the netlist comparison read them so. A design that enters sign-off also needs a configuration of its own, signoff/NAME.toml, which includes its locked limits file, and a lane in the Makefile.

With CLOCK_TREE = 0 no clock tree is built. When the SDC still defines a clock, as for a clock chain written in the Verilog, the clock is propagated through that chain for timing, and DONT_TOUCH should name the chain's buffers and nets so that no later step resizes or buffers them. A clock may also be declared by the SDC on an inner pin, as the ring oscillator's is on stage30/Y. CLOCK_PORT is then empty, and the flow still propagates the clock and checks its slacks at every corner. Whether a design is clocked is taken from the clocks that the SDC declares, not from CLOCK_PORT. A design without any clock leaves CLOCK_PORT empty. Its slacks are then printed as none at each corner and do not stop the flow, whereas a design with a clock and no constrained path stops it.

Netlist comparison
~~~~~~~~~~~~~~~~~~

The schematic of a routed design is written from OpenROAD's final netlist, and ``python -m figtox.blocknet`` gives an unconnected pin a net of its own. An open or a swap made by the flow would therefore pass LVS. Before the layout is merged, ``make block`` runs ``python -m figtox.netcompare`` on each design, which compares the final netlist (6_final.v) with the source Verilog and stops the build on any difference. It prints one line for each design with the number of source instances compared and the count of each kind of cell that the flow added.

The comparison passes only when all of the following hold:

* The module has the same name and the same ports with the same directions. The supply ports VDD and VSS that the flow adds are not compared.
* Every source instance is in the final netlist under its name, with the same cell and the same net on every pin. A pin left open must be open in both.
* A supply pin that the source leaves out is open or on the supply of its own name.
* Every instance that the flow added is a fill (figtox_fill_1, figtox_fill_2), a tie cell (figtox_tie_1) or, when the design has a clock tree, a clock buffer (figtox_buf_4). An added cell may touch a source net only at the input of a clock buffer, and only on the clock net.
* A pin whose source net is the clock may sit on a net that a chain of added clock buffers drives from that clock net. This allows the nets that clock-tree synthesis renames (clknet_*).

The Makefile passes CLOCK_PORT as the clock when CLOCK_TREE is 1. A design without a tree therefore allows no added buffer at all.

Guard rings
-----------

Thick-oxide logic injects substrate current that the current-cell array must not see, so FIGTOX isolates its logic at three levels.

#. Every row cell carries unbroken p+ and n+ tie stripes, so an abutted row is tied along its whole length.
#. Every routed design is enclosed in its top cell by a closed p+ ring tied to VSS and, outside it, by a closed NWell ring with an n+ ring tied to VDD. The current-cell array will have a closed p+ ring of its own.
#. On the test chip the logic's outer ring and the array's ring are kept GR.isolation apart.

All grounds tap one substrate, so the isolation that the rings give is resistive. The rings collect carriers near the logic and lower the substrate resistance to the logic's own supplies, but they do not separate the array's ground from VSS.

The ring rules are project policy in rules/sg13g2_hv.toml. Each value lies on the safe side of the kit rules it rests on, and the loader stops when it does not. A ring that breaks them can therefore still be clean in the kit's DRC, which is why the project checks them with a deck of its own.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Sense
     - Rests on
     - Meaning
     - Source
   * - GR.width
     - 0.48
     - least
     - Act.a, Cnt.a, Cnt.c
     - Activ width of a ring
     - project policy
   * - GR.gap
     - 1.0
     - least
     - NW.f1, NW.e1, TGO.b, Act.b
     - space from a ring's Activ to any Activ, NWell or ThickGateOx that it encloses
     - project policy
   * - GR.well
     - 1.0
     - least
     - NW.a, NW.f1
     - NWell width of the outer ring, and its space to the p+ ring
     - project policy
   * - GR.pitch
     - 1.44
     - greatest
     - LU.c1, LU.d1
     - contact pitch along a ring
     - project policy
   * - GR.closed
     - 0.0
     - greatest
     -
     - widest opening in a ring
     - project policy
   * - GR.isolation
     - 20.0
     - least
     -
     - space from the logic's outer ring to the array's ring
     - project policy

``python -m figtox.guardring draw`` adds the rings to the merged layout of each routed design, after the flow has placed and routed the rows. The p+ ring is drawn exactly GR.gap outside the outermost Activ, NWell and ThickGateOx of the rows, GR.width wide, with pSD past it by pSD.c1. The NWell ring follows GR.well further out. It is 1.0 um wide, the larger of GR.well and GR.width + 2 NW.e, and holds an n+ ring of GR.width in its middle. Both rings carry Metal1 of their own width and contacts along their centre lines at no more than the tie pitch (0.48 um). The VSS rails are extended at both row ends onto the p+ ring. The VDD rails are extended across the p+ ring on Metal1 onto the n+ ring, and the p+ ring's Metal1 and contacts stop M1.e short of each crossing, which leaves a contact pitch of 1.14 um there.

The die must leave room for the rings. ``python -m figtox.guardring margin`` gives 4.175 um, the rings' width of 3.48 um plus the 0.695 um by which the rows' NWell reaches past the core. The Makefile passes it to block/flow.tcl as GUARD_RING_MARGIN, which rounds the margin up to whole sites (9 sites, 4.32 um) at the sides and to whole rows (one row, 5.88 um) at the top and bottom. The generator stops when the rings would leave the die.

The rings' ties enter the design's schematic as XGUARD_RING_P (ptap1, VSS) and XGUARD_RING_N (ntap1, VDD), with the length of each ring's centre line as the width. In the CI run of commit 93eb02f the kit's DRC and LVS passed on all three routed designs with the rings, and the front end passed the routed check of ``signoff run signoff/figtox.toml``.

Guard-ring deck
~~~~~~~~~~~~~~~

rules/guard_ring.drc is the project's KLayout DRC deck for the ring rules. ``python -m figtox.ringcheck GDS ...`` loads the rule table (which the loader compares with the kit), passes every value to the deck as a -rd variable, runs ``klayout -b`` on each layout and reads its report. It prints one line for each rule with its count of markers, and fails on any marker, on a missing or unreadable table, layout or report, on a report that lacks one of the six rule categories, and when KLayout is missing or fails. ``make test`` runs it on every routed design after the flow.

The deck flattens the top cell and recognises rings by shape. A merged Activ polygon with a hole is a ring, a p+ ring when it lies inside pSD and an n+ ring otherwise, and a merged NWell polygon with a hole is an NWell ring.

.. list-table::
   :header-rows: 1

   * - Category
     - Marked
   * - GR.width
     - a p+ or n+ ring narrower than GR.width
   * - GR.gap
     - Activ, NWell or ThickGateOx inside a ring's hole closer than GR.gap to the ring, or overlapping it (for the n+ ring, its own NWell is left out)
   * - GR.well
     - an NWell ring narrower than GR.well, or a p+ ring closer than GR.well to the NWell ring around it
   * - GR.pitch
     - any part of a ring that the ring's contacts, each grown by (GR.pitch - Cnt.a) / 2, leave bare
   * - GR.closed
     - Activ, NWell or ThickGateOx that is not part of a ring and lies outside every p+ ring's hole, and an n+ ring outside every NWell ring
   * - GR.isolation
     - an NWell ring closer than GR.isolation to a p+ ring outside it

An opening of one grid step turns a ring into an open shape, which then lies outside every p+ ring's hole, so it is marked under GR.closed, as is a layout with no ring at all. With ``--measure`` the deck also reports the gaps up to GR.gap + 2 um, and the runner prints the least of them. Since the generator draws the p+ ring exactly GR.gap from the rows, ``make test`` requires the front end's least gap to be 1.000 um, within 1 nm.

The deck's cases are drawn at test time by tests/cases/guard_ring_cases.py, directly with gdstk from the table's values, and tests/test_ringcheck.py runs them. A gap at GR.gap passes and one 5 nm below fails GR.gap. A one-grid opening in the p+ ring, the n+ ring or the NWell ring fails GR.closed. A contact pitch at GR.pitch passes and one grid step past fails GR.pitch. Rings one step narrower than GR.width, an NWell ring one step narrower than GR.well and a ring-to-ring space one step below GR.well fail their rules. GR.isolation passes at its value and fails one step below. A missing or garbled table, a missing or truncated layout, a missing KLayout and a report without a category fail.

The deck has known limits. A ring that has no contact at a corner fails GR.pitch even when the pitch measured along its centre line is within GR.pitch, because the grown contacts cover the ring's full width and leave the outer corner bare. tests/test_ringcheck.py keeps this case as an expected failure. The generator puts a contact on every corner. A ring wider than GR.pitch with one row of contacts would fail GR.pitch in the same way. The deck does not check that a ring is covered by Metal1 or tied to a supply, which LVS covers, and it does not handle two p+ rings inside one NWell ring. As written, GR.isolation also holds two logic blocks 20 um apart, since each block's NWell ring is checked against the other's p+ ring.

Test structures
---------------

Two test structures are placed and routed as designs of their own, in block/ringosc/ and block/shiftreg/, and signed off in signoff/ringosc.toml and signoff/shiftreg.toml. Their manual pages Ring oscillator and Shift register describe their testbenches and run times.

figtox_ringosc is a ring of a NAND2 enable stage and 30 inverters, whose output is divided by 16 in a ripple counter of four figtox_dff_1 and driven off the block by a figtox_buf_4. It measures the inverter's delay on silicon.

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

figtox_shiftreg is a chain of 64 figtox_dff_1, stage0 at D to stage63 at Q. The clock enters at the Q end and passes through four figtox_buf_4 in series, each of which clocks a group of 16 stages and the next buffer, so every group is clocked before the group that feeds it and the skew between groups adds to the hold margin. Four more figtox_buf_4, one a group, drive the clears from RESET_B, because the pin alone left the recovery check of the slow corner 0.36 ns short. The flow builds no clock tree for it (CLOCK_TREE = 0) and leaves both buffer chains untouched.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - CLK
     - in
     - shift clock
   * - D
     - in
     - serial data into stage0
   * - RESET_B
     - in
     - low clears every stage
   * - Q
     - out
     - stage63

On the extracted routed layouts with their guard rings, ``signoff run signoff/structures.toml`` in the CI run of commit 93eb02f (2026-12-20) gave the figures below, and both structures passed DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - fast_3p6V_m40C
     - Limit
   * - ringosc.divided_mhz
     - 16.989
     - 11.161
     - 23.752
     - 1 to 50 MHz
   * - shiftreg.errors
     - 0
     - 0
     - 0
     - 0

The flow printed these slacks in the CI run of commit 93eb02f. The ring's figures belong to the toggle path of divide0 under the 2.0 ns clock that its SDC declares on stage30/Y, and the chain's to the 200 MHz clock on CLK, with D moved 3.5 ns and RESET_B released 3 ns after a clock edge, as the testbench does.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - figtox_ringosc
     - typ / slow / fast
     - 1.498 / 1.233 / 1.637
     - 0.367 / 0.552 / 0.268
   * - figtox_shiftreg
     - typ / slow / fast
     - 1.571 / 1.379 / 1.666
     - 0.187 / 0.346 / 0.102

Current-cell array
------------------

figtox_dac_array is the weight test structure of the DAC. Its 15 current cells hold 6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3 and 1 unit sources (cells 0 to 14, 126 units in all), the cosine weights of section III of the reference paper. Every unit is an sg13_hv_nmos source with a switch pair of its own. Switch A passes the unit's current to IOUT while EN[K] is high, and switch B passes it to IOUTB while ENB_K, the output of the cell's inverter, is high. Each source sees the same drain voltage whichever output takes its current, so a cell's current does not depend on the other cells. All sources mirror one diode-connected reference device of their own size, and 10 uA into IREF sets a unit current of 10 uA.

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

The layout labels every unit's common node TAIL_K_J (cell K, unit J) and every complement ENB_K in its top cell, so the benches probe them on the extracted netlist as well.

Unit source
~~~~~~~~~~~

The unit was sized from the kit's mismatch parameters for sg13_hv_nmos, which shift the threshold by 7 mV / sqrt(W L), scale the mobility by 0.5% / sqrt(W L) (W and L in um) and move W and L by 3 nm each, all as one sigma of a Gaussian. A saturated unit's relative current sigma is then the root sum of squares of gm/Id x 7 mV / sqrt(W L), 0.5% / sqrt(W L), 3 nm / W and 3 nm / L. ``python -m figtox.pelgrom`` reads these parameters from the kit, checks that the kit's model applies them in this form, and simulates one unit beside the reference at each corner, with its switches and its output at 1.65 V, for its current, its drain voltage and its gm/Id (from 1 mV either side of its gate voltage).

A ratio I_K / (O_K x FS / 126) moves by the cell's unit errors and, through the full scale, by those of every unit. With independent units of relative sigma s, its sigma is s x sqrt((1 / O_K) (1 - O_K / 126)). The reference's own error scales every unit alike and leaves the ratios unchanged. The limits of the array_ratio rows are 0.03 / sqrt(O_K), so the one-unit cell 14 asks the most of the unit, and a unit sigma below 2.59% keeps every estimate within 0.86 of its limit.

.. list-table::
   :header-rows: 1

   * - W / L (um)
     - gm/Id (1/V)
     - Unit sigma
     - ratio_14 / limit
     - Drain, slow (V)
     - Full scale, typ / slow / fast (uA)
   * - 0.5 / 2.0
     - 2.288
     - 1.79%
     - 0.594
     - 1.555
     - 1267 / 1257 / 1276
   * - 1.0 / 2.0
     - 3.243
     - 1.68%
     - 0.557
     - 1.554
     - 1272 / 1266 / 1279
   * - 0.7 / 2.8
     - 2.279
     - 1.27%
     - 0.423
     - 1.555
     - 1263 / 1257 / 1267
   * - 1.0 / 4.0
     - 2.277
     - 0.891%
     - 0.296
     - 1.554
     - 1261 / 1258 / 1264
   * - 2.0 / 8.0
     - 2.309
     - 0.450%
     - 0.150
     - 1.554
     - 1261 / 1259 / 1262

The full scale in this table is 126 times the simulated unit. These figures come from ``python -m figtox.pelgrom`` of 2026-12-20. Every candidate meets the limits, and 1.0 / 4.0 um is kept. Its unit sigma of 0.891% is made of 0.797% from the threshold, 0.25% from the mobility, 0.30% from the width and 0.075% from the length. It puts every ratio at 0.28 to 0.30 of its limit, and so leaves room for gradients across the array, which the kit's mismatch model does not hold. The smaller units would save less than 400 um2 of gate in all. The estimates at gm/Id = 2.277 /V are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Units
     - Estimate
     - 0.86 of the limit
   * - ratio_0
     - 6
     - 0.00355
     - 0.01054
   * - ratio_1 to ratio_3
     - 13
     - 0.00234
     - 0.00716
   * - ratio_4, ratio_5
     - 12
     - 0.00245
     - 0.00745
   * - ratio_6, ratio_7
     - 10
     - 0.00270
     - 0.00816
   * - ratio_8
     - 9
     - 0.00286
     - 0.00860
   * - ratio_9
     - 8
     - 0.00305
     - 0.00912
   * - ratio_10
     - 7
     - 0.00327
     - 0.00975
   * - ratio_11
     - 5
     - 0.00390
     - 0.01154
   * - ratio_12
     - 4
     - 0.00438
     - 0.01290
   * - ratio_13
     - 3
     - 0.00508
     - 0.01490
   * - ratio_14
     - 1
     - 0.00887
     - 0.02580

The estimate leaves out the switches, whose mismatch moves a unit's drain voltage and so its current only through the source's output conductance.

Array layout
~~~~~~~~~~~~

figtox_dac_array is drawn by figtox/arraylayout.py from rules/sg13g2_hv.toml and the constants of
figtox/array.py. ``make array`` (or ``python -m figtox.arraylayout --out build/array``) writes
build/array/figtox_dac_array.gds and prints the placement map and each cell's centroid offset.
``python -m figtox.array schematic --out cells/figtox_dac_array.spice`` writes the committed schematic from the
weights and the same floorplan, not from the GDS, and tests/test_array.py requires the committed file to equal it.

Array floorplan
~~~~~~~~~~~~~~~

From top to bottom, inside one closed p+ ring:

#. the tile grid, 17 x 11 tiles of 8.64 x 7.84 um: 15 x 9 unit positions inside a ring of dummy tiles;
#. the bus field, one Metal2 line for each of EN[0], ENB_0, ... EN[14], ENB_14, on the 0.48 um track pitch
   (array.track), from 0.48 um to 14.4 um below the tiles;
#. one row of the row template, flipped so that its VDD edge faces the ring, holding the 15 figtox_inv_1 that
   make ENB_K from EN[K];
#. the p+ ring, and below it the pins.

The layout is 150.44 x 112.135 um with the ring and pins (16,870 um2), the tile grid 146.88 x 86.24 um.

Array placement
~~~~~~~~~~~~~~~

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

Array tile
~~~~~~~~~~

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

Array taps and ring
~~~~~~~~~~~~~~~~~~~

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

Array routing
~~~~~~~~~~~~~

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

Array pins
~~~~~~~~~~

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

Array sign-off
~~~~~~~~~~~~~~

In the CI run of commit 93eb02f, ``signoff run signoff/structures.toml`` passed DRC, LVS and extraction of figtox_dac_array. An earlier run of the drawn checks gave no DRC violation, 591
devices and 20 ports matched in the port order of the configuration, and an extraction with 2832 fF of wiring
capacitance. ``python -m figtox.ringcheck`` finds no marker and a least gap of 1.000 um, which ``make test``
requires. The fault array_miswired_unit of signoff/structures.toml wires one unit of cell 8 to another cell's
tracks, and the sign-off requires LVS of the array to catch it.

Array limits
~~~~~~~~~~~~

* LVS drops devices whose terminals are all on one net, on both sides, so it cannot see a dummy that is missing.
  A dummy whose tie is broken does fail.
* The extraction has no wire resistance (parasitics "c"). The VSS rails carry each row's unit currents to the
  ring, and the IOUT and IOUTB lines 0.2 um wide carry up to 150 uA each, so the drop along them is in no
  bench. A rough estimate (110 mohm/sq of the kit's extraction rules, 150 uA a row fed from both ends) gives
  0.7 mV at the middle of a rail, about 0.2% of a unit's current. That profile is symmetric, not linear, so the
  placement does not cancel it, but even in the largest cell it comes to about 0.03 unit.
* The tiles are 8.64 um wide because a column can hold units of nine cells, each needing two tracks; the
  devices take about 2 um of that width.

Array benches
~~~~~~~~~~~~~

Both benches drive 10 uA from VDD into IREF and hold IOUT and IOUTB at 1.65 V with voltage sources. array_sum sets each enable to VDD or 0 with ``alter`` between operating points in one ngspice run, and the supply reaches its control block through ``.csparam``, since that block cannot read ``.param`` values. array_mc drives the enables from behavioural sources of a code, which a dc sweep steps from 0 to 15, so that each point starts from the last one's solution. ``python -m figtox.arraybench`` writes benches/array_sum.sp and benches/array_mc.sp, which list the 126 tail nets, and tests/test_arraybench.py fails when the committed benches differ from it.

benches/array_sum.sp runs an operating point with EN[0] to EN[K] high for K = 0 to 14, writes each point's enables, complements and output currents to array_sum.txt, and writes the 126 tail voltages and VSS at full scale to array_tails.txt. ``python -m figtox.arraysum`` prints these figures.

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

benches/array_mc.sp runs one mismatch sample: code K enables cell K alone for K = 0 to 14, and code 15 every cell, written to array_mc.txt. ``python -m figtox.arraymc`` prints ratio_0 to ratio_14, each I_K / (O_K x FS / 126) of the same run. The array_ratio rows judge their sigma over 200 samples at the typical corner. The Monte Carlo page gives the latest spread beside these estimates, written by ``python -m figtox.arrayreport build/signoff/structures/report.json --out doc/array.rst``.

Both scripts fail unless every enable and complement lies within 10% of the rail that its step asks for, and unless the holding sources deliver current into the array, which ngspice prints as negative. IOUT + IOUTB must stay within 10 ppm of the first step's sum in array_sum, and the cells alone must add up to the full scale within 10 ppm in array_mc. A sample whose mismatch were drawn again at each operating point would fail the latter. A missing or garbled file fails.

On the schematic, ``signoff sim signoff/structures.toml array_sum --schematic`` of 2026-12-20, on the merge of the array's schematic into the benches (commit 8bcf7da), gave the figures below. All units are alike on the schematic, so the sums differ from the weights only by the solver's tolerance.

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
     - 8.4e-9
     - 5.8e-7
     - 3.5e-9
     - at most 0.25
   * - array_sum.tail_vds_min_v
     - 1.61443
     - 1.55449
     - 1.63185
     - at least 0.8

The one-unit deck of ``python -m figtox.pelgrom`` gives 10.010648 uA and a drain voltage of 1.61443 V at the typical corner. Cells 0 to 3 hold 45 units, so they should give 45 x 10.010648 = 450.4792 uA, and the bench gave 450.4798 uA. The full scale of 1261.3433 uA is 126 x 10.010648 uA to 1.3 ppm, and 0.107% above 126 x 10 uA, since the units' drains sit at 1.61 V and the reference's at its gate voltage of 1.51 V. tests/test_arraysum.py repeats this comparison within 0.01%. Switch A, its gate at VDD, stays in its linear region, so a tail sits some 35 mV below the output at the typical corner and 95 mV below it at the slow corner.

The layout of ``python -m figtox.arraylayout``, extracted by ``signoff sim signoff/structures.toml array_sum`` of the same day with wiring capacitance only, gave the same full scale and tail voltages to the digits above, and worst errors of 8.0e-9, 5.8e-7 and 8.2e-9 units at the typical, slow and fast corners.

Over 200 samples on the schematic, each ratio's sigma lay between 0.87 and 1.11 of its estimate, and at most 0.321 of its limit (ratio_0).

In the CI run of commit 93eb02f (2026-12-20), ``signoff run signoff/structures.toml`` passed every array row on the extracted array. The array_sum figures equal those of the schematic above to the digits given, with worst errors of 8.05e-9, 5.82e-7 and 8.15e-9 units at the typical, slow and fast corners. Over the 200 samples of array_mc, the greatest sigma against its limit is that of ratio_0, 0.00391 or 0.319 of its limit, and ratio_14's is 0.00947, 0.316 of its limit. The manual page Current-cell array: Monte Carlo gives every figure, written by ``python -m figtox.arrayreport`` from that run's report. The run's verdict was FAIL on two fault entries alone: the array_miswired_unit patch no longer applied after the layout generator's names were changed, and the expected text of guard_ring_gap also stood in the clean output. The next commit corrected both.

On a machine shared with other simulations, one array_sum run took 6 to 15 s on the schematic and 13 to 17 s on the extracted array. signoff runs the specification's rows in their order, so the 200 samples of array_mc run ahead of the ring oscillator and the shift register, whose bench is the longest of all. An array_mc sample that stepped through 16 operating points took 12.7 s of processor time on the extracted array (sample 1 of the CI run of commit 1c982fd), 896 Newton iterations in all, since each operating point started from zero. The dc sweep of the code gave the same fifteen ratios to seven digits in 4.4 s and 234 iterations, and so saves about 28 minutes of processor time over the 200 samples.

Benches
-------

Six benches of the specification run on extracted netlists at every corner, array_mc at the typical corner only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figure
   * - benches/table1.sp
     - figtox_therm2_1
     - table1.errors, the outputs R1 to R3 that are not within 10% of the rail given by Table 1 of the reference paper, over the four codes of A1 and A2
   * - benches/decoder.sp
     - figtox_dds_frontend, extracted from the routed layout
     - decoder.errors, the values of SA, SB and SYNC that are not within 10% of the rail given by the reference model, sampled after reset and after each of 64 clocks
   * - benches/ringosc.sp
     - figtox_ringosc, extracted from the routed layout
     - ringosc.divided_mhz, the ring frequency divided by 16 at OUT, described in the manual page Ring oscillator, section Testbench
   * - benches/shiftreg.sp
     - figtox_shiftreg, extracted from the routed layout
     - shiftreg.errors, the bits of an 80-bit pattern that leave the chain wrong at 200 MHz, described in the manual page Shift register, section Testbench
   * - benches/array_sum.sp
     - figtox_dac_array, extracted from its layout
     - array_sum.full_scale_ua, array_sum.worst_error_lsb and array_sum.tail_vds_min_v, described in section Current-cell array
   * - benches/array_mc.sp
     - figtox_dac_array, extracted from its layout
     - array_mc.ratio_0 to array_mc.ratio_14, one mismatch sample each run, described in section Current-cell array

The decoder bench holds RESET_B low from the start and releases it at 3 ns, 2 ns before the first rising edge of CLK. CLK then runs at 200 MHz (5 ns period, 0.1 ns edges) for 64 clocks, each with its own FCW. FCW changes 1 ns after a rising edge, so the adder has settled before the next edge, which is the first to add the new code. The time step is capped at 100 ps, and the run ends at 325 ns. ``python -m figtox.decoder`` samples every output 0.5 ns before each rising edge, and once more a period after the last clock, and compares the 65 samples with the reference model in figtox/decoder.py. The model starts the phase word at 0 after reset, adds each clock's FCW modulo 64, and applies the cell-control rules above.

The 64 codes are the steps of a walk that visits every phase word once and returns to 0 at the last clock, so the words before the 64 edges and the words after them each cover 0 to 63. ``python -m figtox.decoderbench`` draws 256 such walks from seed 1 and keeps the first fit walk whose weakest input fault changes the most sampled outputs. It writes benches/decoder.sp and the SCHEDULE of figtox/decoder.py, and tests/test_decoderbench.py fails when either differs from it. The chosen walk starts with FCW = 3, 12, 22, 37 and 53.

Every FCW bit takes both values over the 64 clocks, and no two bits have the same sequence of values, so an adder that drops, shorts or swaps FCW bits gives wrong phase words (cases 16 and 19 of the design review). Since the decoder gives several words the same SA and SB, the model also runs the accumulator with each of 57 input faults: every bit stuck at 0 and at 1, and every pair of bits swapped, shorted as a wired-AND and shorted as a wired-OR. Each fault changes at least 453 of the 2015 sampled output values, the fewest being those of FCW[0] and FCW[1] swapped. tests/test_decoder.py checks these properties, shows that a schedule with a constant bit or two equal bits is reported, checks the model at four phase words, one in each quadrant, and checks that the deck's sources follow the model's schedule and timing.

The bench was timed on the block's schematic before any layout of the accumulator existed. The schematic was written by ``python -m figtox.blocknet`` from the block's source Verilog, the cells' schematics and a development schematic of figtox_dff_1. The runs of 2026-12-20 used the typical corner, ngspice-45 with one thread, and a shared machine under load, so the wall times are approximate.

.. list-table::
   :header-rows: 1

   * - Solver
     - Wall time
     - decoder.errors
   * - default
     - 357 s
     - 0
   * - KLU (``.options klu``)
     - 307 s
     - 0

The schematic holds 60 cells with 658 MOSFETs, and each run simulated 485 ns in 8340 time points with 4957 circuit equations. In the default run every output had settled within 1.41 ns of its clock edge. Loading the device equations took 277 s of the default run and 261 s of the KLU run, and KLU cut factoring and solving from 63 s to 27 s.

On the extracted routed block, ``signoff run signoff/structures.toml`` of 2026-12-20 gave decoder.errors = 0 at all three corners. The deck integrates by Gear's method with the KLU solver. With the default trapezoidal rule, ngspice stopped at the fast corner at 47.96 ns, 0.46 ns after the ninth falling clock edge, with a time step too small on the net of the tie cell's HI output. KLU, a larger gmin and rshunt stopped at the same point. With the tie cell's two devices replaced by sources, the run stopped at the same time on the inner node of a cellctl gate whose C input is HI. A shunt capacitance of 0.01 fF on every node (``cshunt=1e-17``) carried the routed block through, but a routed copy that cut the complementor input of bit 2 then stopped at 407.95 ns on the HI net, and with 0.1 fF at 467.8 ns. Gear's method ran every corner of both layouts to the end. The table gives the wall times of the deck run outside signoff on the extracted block, with one ngspice thread, on a machine that ran about eight simulations at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trapezoidal, KLU, 0.01 fF a node
     - Gear, KLU
   * - typ_3p3V_25C
     - 392 s
     - 526 s
   * - slow_3p0V_125C
     - 308 s
     - 468 s
   * - fast_3p6V_m40C
     - 415 s
     - 577 s

The 64-clock deck replaced one that ran 96 clocks with FCW = 21, 38 and 56 and ended at 485 ns. The two decks ran at once with ``python -m figtox.benchtime`` on the extracted routed block at the typical corner, one ngspice thread each, on a shared machine. The 96-clock deck simulated 485 ns in 268 s of wall time and 266 s of processor time (1.81 ns/s), and the 64-clock deck simulated 325 ns in 186 s and 185 s (1.75 ns/s). Both gave decoder.errors = 0. FCW now moves at every clock, so the adder switches more often and a nanosecond costs about 3% more.

The table1 bench, and the earlier decoder bench of the combinational block, which stepped W through its 64 words, gave 0 errors at all three corners in ``signoff run`` of 2026-12-19. The fault cut_complementor_input (tests/faults/cut_complementor_input.patch) leaves the quadrant input of the XOR2 of bit 0 unconnected, and its build routes the front end again with ``make design DESIGN=dds_frontend``. The floating gate settles near 0 V, so bit 0 is never complemented. In ``signoff run signoff/structures.toml`` of 2026-12-20 the decoder bench of the fault's copy counted 39 wrong outputs at each corner, the first after clock 1 at W = 21, and every listed one lay at a clean rail. An earlier form of the fault cut the complementor of bit 2. Its routed copy kept one violation through several minutes of detailed routing, and its bench counted 124 wrong outputs on the combinational block and 182 on the schematic of the registered block.

Synthesis
---------

``make synth`` runs ``python -m figtox.synth``, which maps a small design of the project's own onto the typical Liberty file with Yosys' standard script and then checks the netlist. The design, tests/cases/dds_accumulator.v, is the phase accumulator of the DDS front end with its complementor and SYNC logic, written as behavioural RTL, with two constant outputs that give hilomap work.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - CLK
     - in
     - 1
     - clock, rising edge
   * - RESET_B
     - in
     - 1
     - clears PHASE while low
   * - FCW
     - in
     - 6
     - frequency control word, added to PHASE at every clock
   * - PHASE
     - out
     - 6
     - the accumulator's register
   * - K
     - out
     - 4
     - PHASE[3:0], complemented when PHASE[4] is high
   * - SYNC
     - out
     - 1
     - high while PHASE[4:0] are zero
   * - HIGH
     - out
     - 1
     - constant 1
   * - LOW
     - out
     - 1
     - constant 0

The script is written to build/synth/map.ys and run as it stands.

.. code-block:: text

   read_verilog tests/cases/dds_accumulator.v
   synth -top dds_accumulator
   dfflibmap -liberty lib/figtox_typ_3p3V_25C.lib
   abc -liberty lib/figtox_typ_3p3V_25C.lib
   hilomap -hicell figtox_tie_1 HI -locell figtox_tie_1 LO
   opt_clean
   write_verilog -noattr -noexpr build/synth/dds_accumulator.v

dfflibmap maps the register, whose reset is asynchronous and active low, onto figtox_dff_1. ABC runs its default script. It skips figtox_therm2_1, which has three outputs. hilomap drives each constant bit from a figtox_tie_1 of its own, through HI for a 1 and through LO for a 0. The Liberty file and the model folders can be replaced for a trial with ``make synth SYNTH_LIB=... SYNTH_MODELS="cells ..."``.

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - Cells
     - the netlist is missing or holds no cells, an instance is of any type that is not a figtox cell of the Liberty file (a Yosys internal cell such as $_AND_ included), or a port or pin is tied to a constant rather than to a tie cell
   * - Equivalence
     - Yosys cannot prove that the netlist, flattened through the models in cells/, gives the outputs of the RTL for every input sequence. A cell without a model, a counterexample or a log without a proof result fails it

The equivalence is a miter of RTL and netlist. Its asynchronous resets are made synchronous by async2sync, and Yosys' SAT solver proves it by temporal induction from the all-zero state, giving up after 16 steps. PHASE is an output, so the induction closes at length 1. tests/test_synth.py runs both checks on the mapped netlist in tests/cases, which passes, and on copies of it that the test edits. A copy with the XOR2 of K[2] replaced by a NOR2, a copy with the B pins of two XOR2 cells swapped and a copy whose flip-flop of PHASE[5] is never cleared fail the proof. A copy with a kit cell and a Yosys internal cell, and one with a constant output that bypasses the tie cell, fail the cell check, and so do a missing and an empty netlist.

ABC's default script needs a buffer in the library. Without figtox_buf_1 it reports that it cannot detect the buffer gate, and its &nf mapper stops with a segmentation fault, which Yosys reports as "ABC failed with status B". tests/cases/dds_accumulator_mapped.v is the netlist of ``make synth`` without its header line.

Sign-off
--------

``signoff run signoff/figtox.toml`` judges the library: DRC and LVS in the kit's decks, abutment in every pair and flip, extraction, LEF, originality, logic, Liberty and arcs at every corner, and the committed views against a fresh build. Only a run that ends SIGNOFF PASS is signed off. Items not met yet are listed in signoff/pending.
