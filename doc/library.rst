FIGTOX cell library
===================

FIGTOX cells are static CMOS gates on the 3.3 V thick-oxide devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). Every cell is drawn on one row template, carries its own substrate and well ties, and abuts any other cell in either flip. Rows need no tap cells and no end cells.

This page covers the library, its characterisation and views, the flow that routes designs of its cells, and sign-off. The test structures have pages of their own, named under Test structures below, and the findings of the design reviews are listed on the page Design reviews.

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
   * - figtox_buf_16
     - X = A
     - 36
     - 17.28 x 5.88
     - 101.606
   * - figtox_mux2_1
     - X = S ? A1 : A0
     - 11
     - 5.28 x 5.88
     - 31.046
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

figtox_therm2_1 is one slice of the thermometer decoder of Table 1 of the reference paper, A1 being the more significant bit. R1 and R3 come from a NOR2 and a NAND2 through inverters, and R2 from A1 through two inverters. Its A1 pin reaches the first of those inverters on Metal2. figtox_cellctl_1 controls the switch pairs of one current cell. Its input R is the row's thermometer bit, N the next row's bit, C the column's bit and M the sign of the phase word. The cell is selected when N | (R & C). With M low, pair A is on and pair B follows the selection. With M high, pair B is off and pair A is the complement of the selection, so the negative half of the sine mirrors the positive half (the reference paper, section III). An AOI21 forms the inverse of the selection, which reaches the NOR2 of SB on Metal2. figtox_tie_1 holds HI and LO through a split gate, each output driving the other device's gate.

figtox_buf_1 is two single-finger inverters in series that share the supply column of each device row. Its internal node crosses above the input pad to the second gate. figtox_buf_4 is an input inverter of one finger driving an output inverter of four parallel fingers, with the five gates on one unbroken diffusion in each device row. The single input finger keeps the input capacitance at that of figtox_inv_1, and the internal node has a fanout of four. The internal node reaches the four output gates on a track between the output's drain tracks, which meet beyond the last gate, so the cell needs no Metal2. In both buffers the A pin reaches down between the first inverter's contact columns to meet the Metal1 area rule (M1.d).

figtox_buf_16 is the test chip's output driver, which drives a pad and a 10 pF board load. An input inverter of four fingers drives an output inverter of sixteen, so the internal node has a fanout of four and A is four unit gates (21 fF at the typical corner). All twenty gates stand on one unbroken diffusion in each device row. The four input gates are joined by a poly bar under the internal node's track, which carries one contact for A on the first gate, and the output's drains meet beyond the last gate as in figtox_buf_4. Its Liberty tables run to 10 pF (see Output driver below).

figtox_mux2_1 forms !(S ? A1 : A0) in two tristate inverters, one enabled while S is low and one while S is high, and drives X through an output inverter, so its output is as strong as figtox_buf_1's. An AOI22 of A0, A1, S and its inverse would pull X low for an inverter delay when S falls with A0 and A1 both high, because the inverse of S follows S late. With tristate inverters the internal node is undriven for that moment and holds its level, so X does not glitch. The twelve devices stand on one unbroken diffusion in each device row. The two middle gates are split: the inverse of S crosses from one to the other on a poly bridge, and S reaches the other two halves on the poly lanes beside the device rows. The cell uses no Metal2.

figtox_dff_1 is a static flip-flop with an asynchronous clear, in 28 devices. Two inverters make CLKB and CLKI from CLK. The master is a clocked inverter from D that is on while CLK is low, an inverter from its node A to B, and a clocked inverter from B back to A that is on while CLK is high. The slave is a transmission gate from B to C that is on while CLK is high, a NAND2 of C and RESET_B, and a clocked inverter from the NAND2's output back to C that is on while CLK is low. Q is the inverse of the NAND2's output. RESET_B acts on both latches without an inverter. In the master a pFET pulls A high while an nFET in series with the pull-downs of both clocked inverters cuts them off, and in the slave the NAND2 holds its output high. D drives only gates, so its load does not depend on the clock and the master's node never reaches the pin.

The four clocked gates are split gates. CLKB reaches them on poly lanes that run between each tie stripe and the end caps of the gates beside it, and enters both lanes through a contact next to the CLK inverter. The gates that the lanes pass keep their end caps Gat.b clear of them. CLKI reaches the master's input clock gate on Metal1 and crosses A and C on poly bridges between the device rows, and from the master to the transmission gate on the lower lane. The two RESET_B gates lie on either side of B and C and are joined on Metal2, which the LEF gives as part of pin RESET_B.

Every pin other than these Metal2 jumpers is Metal1. Inputs are 0.26 um wide for a Via1 landing and the output runs the height of the device rows.

Each cell has a layout module (figtox/library/cells/NAME.py), a schematic with its ptap1 and ntap1 ties (cells/NAME.spice), a Verilog model (cells/NAME.v), a LEF view (lef/NAME.lef) and a Liberty view at each corner (lib/). ``make gds lef`` writes the layouts to build/gds and the LEF views to build/lef, and ``make views`` copies every rebuilt view over the committed one.

Antenna figures
~~~~~~~~~~~~~~~

``python -m figtox.library.lef`` gives every input pin an ANTENNAGATEAREA and every output pin an ANTENNADIFFAREA, in um2, ahead of its PORT. Both are traced in the layout by KLayout's netlist extraction, from the pin's Metal1 and Metal2 through Via1 and Cont. The gate area is the GatPoly over Activ of every gate so reached, and the diffusion area is the Activ outside GatPoly that the pin's contacts land on. The writer stops when an input reaches no gate or an output no diffusion, and supply pins carry no figure. Pin B of figtox_xor2_1 counts the gates on both sides of its Metal2 jumper, 2.5 um2 in all.

The figures of figtox_inv_1 below are those of the committed LEF view. Each drain runs 0.34 um from its gate, the sum of Cnt.f, Cnt.a and Cnt.c.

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

``make lib`` extracts every cell with ``signoff extract signoff/figtox.toml`` and runs ``python -m figtox.characterise --netlists build/extracted --out build/lib``, which simulates the extracted netlists in ngspice with the kit's models and writes one Liberty file a corner. The netlist that sign-off simulates again is therefore the one characterised.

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

A run's time step is first capped at a fiftieth of its length, which settles the output for 100 kohm times the load. With a slow input into a light load, that cap leaves about five steps across the output edge. Where a step inside the measured output edge, from its last 20% crossing to its last 80% crossing, is longer than a sixteenth of that edge, the run is simulated again with its step capped at a twentieth of the edge. The second run ends one edge length after the edge or after the input's 50% crossing, whichever is later. Delay and slew are taken from it, and energy and the settled output from the first run. The flip-flop's clock-to-Q and clear runs are treated the same way. The constraint searches are not, because they compare runs of one deck with each other.

.. list-table::
   :header-rows: 1

   * - Index
     - Points
   * - Input slew (ns)
     - 0.02, 0.06, 0.16, 0.4, 0.8, 1.4, 2.2, 3.0
   * - Load (fF)
     - 1, 2.2, 4.5, 9, 20, 50, 130, 300

The points lie closer at slow inputs and light loads, because the delay bends there. With a slow input and a light load the output switches while the input is still far from its threshold, so the falling delay of the inverter first rises with the input slew and then falls, and turns negative past about 1.5 ns at 1 fF.

Most arcs are switched from one state of the other inputs. An arc that several states can switch, such as B to X of figtox_xor2_1 with A low or high, has a timing group and an internal_power group for each state, with its ``when`` and its own sense (positive_unate or negative_unate), as the kit's XOR2 has. Every state is simulated over the whole grid. A default group without ``when`` follows them, with the arc's overall sense. Entry by entry, it holds the greatest delay, the greatest slew and the greatest energy over the states, each taken on its own, so a tool that does not read ``when`` is never optimistic. At 3 ns and 2.2 fF, for example, the falling X of figtox_xor2_1 from B has a slew of 89 ps with A low and 378 ps with A high, and a delay of 739 ps with A low and -159 ps with A high. Its default group gives 739 ps and 378 ps.

figtox_fill_1 and figtox_fill_2 are in every Liberty file with their area and supply pins, marked as fill cells that synthesis must not use and that no tool may resize, as the kit's fills are.

Each job is one cell, corner, arc edge and side state, or one pin's capacitance, or the leakage of one cell. One ngspice process runs the whole grid of a job, so the models are loaded once. Jobs are spread over as many workers as there are cores, each in its own folder with one ngspice thread. The longest jobs start first, so that no worker is left alone with a long job at the end. A job's length is estimated as the transistors of its netlist times its runs, and a run of the flip-flop counts twice for the set-up ahead of its test.

Flip-flop
~~~~~~~~~

figtox_dff_1 is characterised at the same three corners. Every run first sets the state that it needs. RESET_B is released at 0.2 ns, a clock pulse captures a high D where Q must start high, and the other pins then take their levels for the test. Edges of this set-up are 20 ps long, and the tested edges follow once Q has settled.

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

Constraint search
~~~~~~~~~~~~~~~~~

Each constraint table is searched row by row. The bracket of a point is 100 ps wide and centred on the result of the point in the row above, or on 0 in the first row. Both ends of every bracket are simulated first and must give one failure below and one pass above. A bracket whose ends agree is widened to twice its width on the side that needs it, and only its new end is simulated. After ten widenings the job fails with the bracket it last tried, as it does when the lower end passes and the upper one fails. The search then narrows the bracket until it is no wider than 0.1 ps, and the table holds the least value that passed.

Inside the bracket the search interpolates by regula falsi with the Illinois step. A trial that captures gets the figure (p - 0.1) / (p + 0.05), where p is the fraction by which its clock-to-Q exceeds the unconstrained delay. The figure is 0 at the limit, negative where the trial passes, and nearly straight in the skew around the limit, where p itself bends sharply up. The next trial is where the line through the figures of the two ends crosses 0, at least 0.05 ps inside the bracket, and the figure of an end that stays for two steps running is halved. A trial that gives the wrong Q or none, or a capture more than 5% faster than the unconstrained one, has no figure, and the next trial of its bracket is the middle. A bracket that four steps have not narrowed to a quarter is bisected as well. Removal trials, in which Q only glitches, and the clear pulse have no figure, so those searches are bisections.

.. list-table::
   :header-rows: 1

   * - Search
     - Runs a point, bisection
     - Runs a point, interpolation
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

The runs a point are counted from the jobs' output files at the three corners, without the 8 unconstrained captures of each constraint job and the 2 wide pulses of each pulse job. The characterisation of figtox_dff_1 (45 jobs) took 13.5 and 14.1 core-minutes in two runs with bisection and 11.8 and 12.2 in two runs with interpolation, as user plus system time of ``taskset -c 4-7 /usr/bin/time -v python -m figtox.characterise --cells figtox_dff_1 --jobs 4`` on a shared machine. The delay, clear, power and capacitance jobs do not search and take about two fifths of the job time. tests/test_sequential.py searches one point of setup_rise at the typical corner both ways on the extracted netlist, and interpolation finds 113.016 ps in 12 runs where bisection finds 113.086 ps in 14.

Where the push-out is nearly flat around the limit, ngspice's numerical noise at the search's reltol moves the clock-to-Q by up to about 0.1%, so the passing values can have gaps near the limit, and a search may stop at either edge of a gap. At the fast corner, hold_fall at slews of 3.0 and 0.8 ns passes in 0.2 ps steps from -16.6 ps up except at -15.6 ps, and interpolation gives -15.48 ps where bisection gave -16.60 ps. Of the 297 searched figures, the others moved by less than 1% between the two searches.

One ngspice process holds the cell for the whole search and takes each step's runs through a pipe, so the models are loaded once a job. The searches run at ngspice's default reltol (1e-3), which takes about a third less time than the tables' tighter setting and is enough because a search compares runs of one deck with each other.

Tables between grid points
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make midpoint`` runs ``python -m figtox.characterise.midpoint``, which simulates every delay and slew table of the typical Liberty at the middle of each square of its grid (49 points a table), with the characteriser's own bench, and compares the simulation with the table's bilinear interpolation. A table passes when every midpoint lies within 5% or 2 ps of ngspice, the tolerance of signoff's arcs check at grid points. A default group is compared with the greatest of its states. The check fails when a table misses and is not listed in lib/midpoint_misses.txt, and when a listed table passes or does not exist.

Seven of the 222 tables of the typical Liberty are listed. The values below are their worst midpoints in the midpoint check of the Liberty files of commit 312c4ad (2026-12-21, 8 workers).

.. list-table::
   :header-rows: 1

   * - Table
     - Midpoint
     - Table (ps)
     - ngspice (ps)
   * - figtox_nor2_1 B to Y, A low, cell_fall
     - 2.6 ns, 14.5 fF
     - 26.2
     - 32.6
   * - figtox_xor2_1 B to X, A high, cell_fall
     - 1.8 ns, 6.75 fF
     - 25.4
     - 28.4
   * - figtox_therm2_1 A2 to R1, A1 low, cell_rise
     - 2.6 ns, 14.5 fF
     - 34.0
     - 36.3
   * - figtox_xor2_1 A to X, default, fall_transition
     - 0.11 ns, 6.75 fF
     - 78.2
     - 73.6
   * - figtox_xor2_1 A to X, default, rise_transition
     - 0.28 ns, 14.5 fF
     - 201.4
     - 191.7
   * - figtox_xor2_1 B to X, default, cell_rise
     - 0.28 ns, 1.6 fF
     - 142.6
     - 133.8
   * - figtox_xor2_1 B to X, default, fall_transition
     - 0.11 ns, 6.75 fF
     - 76.5
     - 72.4

The first three lie in the bend at slow inputs and light loads. In the last four the slowest state changes between grid points, and the default table lies above both states, so it is pessimistic there.

Fine-step check
~~~~~~~~~~~~~~~

``make finestep`` runs ``python -m figtox.characterise.finestep``, which simulates the Liberty entries listed in lib/finestep_points.txt again on the extracted cells and compares each with its table in the committed Liberty file of its corner. The bench is a deck of its own with the library's conventions, a straight input ramp whose 20% to 80% time is the index slew, the side inputs at the table's ``when`` state and a lumped load of the index value, and ngspice's own measure statements time the edges. The time step starts at a five-hundredth of the run's length and is halved until a halving moves the figure by less than 0.1 ps. The check fails when ten halvings do not settle a figure, when an entry lies more than 5% or 2 ps from its simulation, and when the list, a table, a grid point or a Liberty file is missing or cannot be read. A default group is compared with the greatest of its states.

The listed entries are slow inputs into light loads, whose output edge is short beside the run. ``make finestep`` on commit 312c4ad gave the figures below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Corner
     - Input slew, load
     - Table (ps)
     - ngspice (ps)
   * - figtox_inv_1 A to Y, cell_fall
     - typ_3p3V_25C
     - 3 ns, 4.5 fF
     - 11.60
     - 11.87
   * - figtox_nor2_1 B to Y, A low, cell_fall
     - typ_3p3V_25C
     - 3 ns, 20 fF
     - 73.00
     - 73.32
   * - figtox_nor2_1 B to Y, A low, cell_fall
     - typ_3p3V_25C
     - 2.2 ns, 9 fF
     - -10.93
     - -10.66
   * - figtox_nor2_1 B to Y, A low, cell_fall
     - slow_3p0V_125C
     - 3 ns, 4.5 fF
     - 13.96
     - 14.13
   * - figtox_nor2_1 B to Y, A low, cell_fall
     - fast_3p6V_m40C
     - 2.2 ns, 20 fF
     - 2.64
     - 3.00
   * - figtox_xor2_1 A to X, B high, cell_fall
     - typ_3p3V_25C
     - 3 ns, 4.5 fF
     - 22.94
     - 23.27
   * - figtox_xor2_1 A to X, B high, cell_fall
     - fast_3p6V_m40C
     - 3 ns, 9 fF
     - -3.74
     - -3.41
   * - figtox_xor2_1 B to X, A high, cell_fall
     - fast_3p6V_m40C
     - 3 ns, 20 fF
     - -30.78
     - -30.37
   * - figtox_xor2_1 B to X, A high, cell_fall
     - fast_3p6V_m40C
     - 2.2 ns, 20 fF
     - 39.25
     - 39.52
   * - figtox_cellctl_1 M to SB, N low, R and C high, cell_fall
     - fast_3p6V_m40C
     - 3 ns, 9 fF
     - -28.08
     - -27.52

tests/test_finestep.py covers a difference just past 5% and past 2 ps, the greater of two states in both orders, a figure that never settles, and garbled or missing lists, tables, grid points and Liberty files. It also simulates the typical NOR2 entry on its extracted netlist, where the characteriser's own bench must lie within 0.5 ps of the fine-step bench.

Pulse check
~~~~~~~~~~~

``make pulses`` runs ``python -m figtox.characterise.pulses``, which simulates the typical Liberty's pulse widths again on the extracted flip-flop with a plain bench of its own (benches/dff_pulse.sp). Each clock width is tried on its own polarity. The high width is a high pulse whose rising edge captures D, and the low width is a low pulse ended by the rising edge that captures D. A clock pulse 5% wider than its published width must set Q no later than 1.1 times the delay after a 1 ns pulse, counted from the capturing edge, and a pulse 5% narrower must not. A Liberty whose high and low widths are swapped therefore fails once the two are more than about 10% apart. The published clear width is the greater of the characteriser's widths with CLK low and high, and the bench holds CLK low, so a clear pulse 10% wider than it must clear Q and one half as wide must not.

The typical Liberty publishes the clock widths below. Bisected to 0.2 ps on the extracted netlist of 2026-12-20, the plain bench needed the widths beside them.

.. list-table::
   :header-rows: 1

   * - Pulse
     - Typical Liberty
     - Plain bench
   * - CLK high
     - 156.7 ps
     - 156.5 ps
   * - CLK low
     - 175.9 ps
     - 175.0 ps

Inverter figures
~~~~~~~~~~~~~~~~

``python -m figtox.characterise.datasheet`` prints the figures below from the committed typical Liberty file. FO4 is the inverter driving four copies of its own input capacitance, at the slew that it makes itself, interpolated in the Liberty tables. With ``--simulate CORNER`` the command also simulates the FO4 point in ngspice on the extracted netlist, through the characteriser's own bench.

.. list-table::
   :header-rows: 1

   * - Figure, typical corner
     - Value
   * - Input capacitance (A)
     - 5.60 fF
   * - FO4 load and slew
     - 22.4 fF, 120.6 ps
   * - FO4 delay, rising output
     - 135.2 ps
   * - FO4 delay, falling output
     - 118.9 ps
   * - Leakage, A low
     - 0.393 pW
   * - Leakage, A high
     - 0.880 pW

Output driver
~~~~~~~~~~~~~

figtox_buf_16's tables take their load index from 10 fF to 10 pF (10, 30, 100, 300, 1000, 2000, 5000 and 10000 fF) on templates of their own, and its pins state a max_capacitance of 10 pF. A characterisation run settles for 100 kohm times the load divided by the cell's drive of 16, which is 63 ns at 10 pF, because sixteen unit inverters in parallel pull with at most a sixteenth of the weakest pull's resistance.

``make driver`` runs ``python -m figtox.characterise.datasheet --driver build/lib``, which reads the output resistance from the slope of the delay between 1 pF and 2 pF at the smallest input slew, R = (delay at 2 pF - delay at 1 pF) / (ln 2 x 1 pF). Both points lie well past the output's own capacitance and five or more times below 10 pF. The hand figure of the delay into 10 pF is the delay at 10 fF plus 0.69 R x 10 pF, and the check fails when the table's delay into 10 pF lies outside 1/1.5 to 1.5 times it. tests/test_datasheet.py covers ratios just past 1.5 either way, a missing cell, file or table, a table on another index and a delay that does not grow with the load. The committed Liberty files give the figures below, at an input slew of 20 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - R (ohm)
     - Delay into 10 pF (ns)
     - Hand figure (ns)
     - Transition into 10 pF (ns)
   * - typ_3p3V_25C
     - rise
     - 319
     - 2.339
     - 2.329
     - 3.171
   * - typ_3p3V_25C
     - fall
     - 288
     - 2.139
     - 2.116
     - 2.656
   * - slow_3p0V_125C
     - rise
     - 496
     - 3.616
     - 3.599
     - 4.986
   * - slow_3p0V_125C
     - fall
     - 411
     - 3.064
     - 3.030
     - 3.872
   * - fast_3p6V_m40C
     - rise
     - 220
     - 1.624
     - 1.615
     - 2.159
   * - fast_3p6V_m40C
     - fall
     - 224
     - 1.656
     - 1.640
     - 2.035

The transition into 10 pF exceeds the library's default_max_transition of 3 ns at the typical and slow corners. That limit applies to the inputs of the library's cells, which the driver never loads with a board, so figtox_buf_16 is meant for a pad pin. At the slowest edge, 5.0 ns, an output still swings fully at the test chip's rates, below 30 MHz for the ring oscillator's divided output and 10 MHz for the capture register's.

Verilog models and synthesis
----------------------------

The behaviour of each model in cells/ is written by hand, and its specify block is written from the typical Liberty. ``make verilog`` runs ``python -m figtox.library.verilog``, which gives each combinational arc the entries at the middle of its cell_rise and cell_fall tables, from the timing group without ``when``. The middle entry always lies inside the table's range. The flip-flop's block holds its clock-to-Q and clear paths, ``$setuphold``, ``$recrem`` and ``$width`` checks, each from the middle of its table or from its pulse width. A model without exactly one specify block, or a Liberty file without the arc, stops the writer. The rebuilt check of sign-off requires the committed models to equal those just written.

Synthesis
~~~~~~~~~

``make synth`` runs ``python -m figtox.library.synth``, which maps a small design of the project's own onto the typical Liberty file with Yosys' standard script and then checks the netlist. The design, tests/cases/dds_accumulator.v, is the phase accumulator of the DDS front end with its complementor and SYNC logic, written as behavioural RTL, with two constant outputs that give hilomap work.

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

The equivalence is a miter of RTL and netlist. Its asynchronous resets are made synchronous by async2sync, and Yosys' SAT solver proves it by temporal induction from the all-zero state, giving up after 16 steps. PHASE is an output, so the induction closes at length 1. tests/test_synth.py runs both checks on the mapped netlist in tests/cases, which passes, and on copies of it that the test edits. A copy with the XOR2 of K[2] replaced by a NOR2, a copy with the B pins of two XOR2 cells swapped and a copy whose flip-flop of PHASE[5] is never cleared fail the proof. A copy with a kit cell and a Yosys internal cell, and one with a constant output that bypasses the tie cell, fail the cell check, and so do a missing and an empty netlist. tests/cases/dds_accumulator_mapped.v is the netlist of ``make synth`` without its header line.

The library needs figtox_buf_1 for ABC's default script. Without a buffer ABC reports that it cannot detect the buffer gate, and its &nf mapper stops with a segmentation fault, which Yosys reports as "ABC failed with status B".

Routed designs
--------------

Every routed design has a folder of its own in block/, which holds its Verilog, its SDC and a config.mk. One OpenROAD script, block/flow.tcl, and one merge script, block/merge.py, serve all of them. ``make block`` builds every folder that contains a config.mk, and ``make design DESIGN=NAME`` builds one once the layouts and LEF exist. The results of a design land in build/block/NAME/, and the router's log goes to its flow.log.

The flow reads the SDC with the kit's technology LEF, the library's LEF, its Liberty files at the three corners and the wire RC of the platform's setRC.tcl. It builds rows of FigtoxHvSite alternately N and FS, and sizes the core for CORE_UTILIZATION. A locked figtox_fill_2 stands at each row end and carries a Metal2 strap (VDD on the left, VSS on the right), because a strap over a logic cell would cover its Metal1 pins. The Metal1 rails follow the rows. Placement runs at PLACE_DENSITY, so that legalising leaves one- and two-site gaps, and every gap is then filled with figtox_fill_1 and figtox_fill_2 to keep the ThickGateOx band unbroken. Signals are routed on Metal2 to Metal5.

After detailed routing the flow stops on any violation that the router leaves. It then runs OpenROAD's check_antennas on the routed nets, with the antenna rules of the kit's technology LEF and the cells' antenna areas, prints the number of violating nets and stops unless that number is zero. It also stops when the technology LEF has no antenna rules or a placed cell has an input without ANTENNAGATEAREA, since check_antennas would pass such nets unseen. Last, it estimates the parasitics from the global routes, prints the worst setup and hold slack at each corner's Liberty, and stops when one is negative. Metal density is not checked.

After the flow, the Makefile compares the final netlist with the source (Netlist comparison, below), block/merge.py reads the routed DEF with the kit's layer map and merges the cells' GDS, ``python -m figtox.routed.guardring draw`` adds the guard rings, and ``python -m figtox.routed.blocknet`` writes the design's schematic from OpenROAD's final netlist and the cells' schematics, fills and ring ties included.

.. list-table::
   :header-rows: 1

   * - Key of config.mk
     - Library block
     - DDS front end
     - Ring oscillator
     - Shift register
     - Meaning
   * - DESIGN_NAME
     - figtox_library_block
     - figtox_dds_frontend
     - figtox_ringosc
     - figtox_shiftreg
     - top module, also the name of the layout's top cell and of the schematic
   * - VERILOG_FILE
     - $(DESIGN_DIR)/library.v
     - $(DESIGN_DIR)/dds_frontend.v
     - $(DESIGN_DIR)/ringosc.v
     - $(DESIGN_DIR)/shiftreg.v
     - flat structural Verilog of library cells
   * - SDC_FILE
     - $(DESIGN_DIR)/library.sdc
     - $(DESIGN_DIR)/dds_frontend.sdc
     - $(DESIGN_DIR)/ringosc.sdc
     - $(DESIGN_DIR)/shiftreg.sdc
     - constraints, which may read CLOCK_PORT and CLOCK_PERIOD from the environment
   * - CORE_UTILIZATION
     - 0.55
     - 0.55
     - 0.55
     - 0.55
     - cell area over core area
   * - PLACE_DENSITY
     - 0.7
     - 0.7
     - 0.7
     - 0.7
     - target density of global placement
   * - CLOCK_PORT
     - CLK
     - CLK
     - (empty)
     - CLK
     - clock input, empty for a design without one
   * - CLOCK_PERIOD
     - 5.0
     - 5.0
     - 2.0
     - 5.0
     - clock period in ns, empty without a clock
   * - CLOCK_TREE
     - 1
     - 1
     - 0
     - 0
     - 1 builds a clock tree of figtox_buf_4 from CLOCK_PORT, without balancing loads (which would be logic cells that the source does not hold), 0 builds none
   * - DONT_TOUCH
     - (empty)
     - (empty)
     - (empty)
     - clock_buffer* clock*
     - instance and net patterns that the flow must leave as written

Every key must be set, and an unused one is left empty. DESIGN_DIR (block/NAME) and RESULTS_DIR (build/block/NAME) are set by the Makefile.

.. list-table::
   :header-rows: 1

   * - Result in build/block/NAME/
     - Written by
   * - 6_final.odb, 6_final.def, 6_final.v
     - block/flow.tcl
   * - flow.log, route_drc.rpt, antenna.rpt, worst_paths_slow.rpt (a clocked design only)
     - block/flow.tcl
   * - merged.gds
     - block/merge.py
   * - 6_final.gds, guard_ring_ties.json
     - ``python -m figtox.routed.guardring draw``
   * - DESIGN_NAME.spice
     - ``python -m figtox.routed.blocknet``

A design is added by creating a folder in block/ with its Verilog, its SDC and a config.mk of the keys above. Its instances must be named and connected by name, because the schematic and the netlist comparison read them so. A design that enters sign-off also needs a configuration of its own, signoff/NAME.toml, which includes its locked limits file, and a lane in the Makefile.

With CLOCK_TREE = 0 no clock tree is built. When the SDC still defines a clock, as for a clock chain written in the Verilog, the clock is propagated through that chain for timing, and DONT_TOUCH should name the chain's buffers and nets so that no later step resizes or buffers them. A clock may also be declared by the SDC on an inner pin, as the ring oscillator's is on stage30/Y. CLOCK_PORT is then empty, and the flow still propagates the clock and checks its slacks at every corner. Whether a design is clocked is taken from the clocks that the SDC declares, not from CLOCK_PORT. A design without any clock leaves CLOCK_PORT empty. Its slacks are then printed as none at each corner and do not stop the flow, whereas a design with a clock and no constrained path stops it.

Netlist comparison
~~~~~~~~~~~~~~~~~~

The schematic of a routed design is written from OpenROAD's final netlist, and ``python -m figtox.routed.blocknet`` gives an unconnected pin a net of its own. An open or a swap made by the flow would therefore pass LVS. Before the layout is merged, ``python -m figtox.routed.netcompare`` compares the final netlist (6_final.v) with the source Verilog and stops the build on any difference. It prints one line for each design with the number of source instances compared and the count of each kind of cell that the flow added.

The comparison passes only when all of the following hold:

* The module has the same name and the same ports with the same directions. The supply ports VDD and VSS that the flow adds are not compared.
* Every source instance is in the final netlist under its name, with the same cell and the same net on every pin. A pin left open must be open in both.
* A supply pin that the source leaves out is open or on the supply of its own name.
* Every instance that the flow added is a fill (figtox_fill_1, figtox_fill_2), a tie cell (figtox_tie_1) or, when the design has a clock tree, a clock buffer (figtox_buf_4). An added cell may touch a source net only at the input of a clock buffer, and only on the clock net.
* A pin whose source net is the clock may sit on a net that a chain of added clock buffers drives from that clock net. This allows the nets that clock-tree synthesis renames (clknet_*).
* A pin that the source ties to 1'b0 or 1'b1 sits on a net that is not a source net and that one added figtox_tie_1 drives, from HI for 1 and from LO for 0. The net reaches no other pin except those that the source ties to the same constant. This is what OpenROAD's insert_tiecells gives. A literal constant left in the final netlist fails, as does a constant other than a one-bit 0 or 1, such as 1'bx or 2'b01.

The Makefile passes CLOCK_PORT as the clock when CLOCK_TREE is 1. A design without a tree therefore allows no added buffer at all.

The flow does not run insert_tiecells, so a source with a constant fails the comparison. The DDS front end ties its constants to a figtox_tie_1 instance in its source, which is compared like any other source instance.

Guard rings
~~~~~~~~~~~

Thick-oxide logic injects substrate current that the current-cell array must not see, so FIGTOX isolates its logic at three levels.

#. Every row cell carries unbroken p+ and n+ tie stripes, so an abutted row is tied along its whole length.
#. Every routed design is enclosed in its top cell by a closed p+ ring tied to VSS and, outside it, by a closed NWell ring with an n+ ring tied to VDD. The current-cell array has a closed p+ ring of its own.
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
   * - GR.width
     - 0.48
     - least
     - Act.a, Cnt.a, Cnt.c
     - Activ width of a ring
   * - GR.gap
     - 1.0
     - least
     - NW.f1, NW.e1, TGO.b, Act.b
     - space from a ring's Activ to any Activ, NWell or ThickGateOx that it encloses
   * - GR.well
     - 1.0
     - least
     - NW.a, NW.f1
     - NWell width of the outer ring, and its space to the p+ ring
   * - GR.pitch
     - 1.44
     - greatest
     - LU.c1, LU.d1
     - contact pitch along a ring
   * - GR.closed
     - 0.0
     - greatest
     -
     - widest opening in a ring
   * - GR.isolation
     - 20.0
     - least
     -
     - space from the logic's outer ring to the array's ring

``python -m figtox.routed.guardring draw`` adds the rings to the merged layout of each routed design. The p+ ring is drawn exactly GR.gap outside the outermost Activ, NWell and ThickGateOx of the rows, GR.width wide, with pSD past it by pSD.c1. The NWell ring follows GR.well further out. It is 1.0 um wide, the larger of GR.well and GR.width + 2 NW.e, and holds an n+ ring of GR.width in its middle. Both rings carry Metal1 of their own width and contacts along their centre lines at no more than the tie pitch (0.48 um), one on every corner. The VSS rails are extended at both row ends onto the p+ ring. The VDD rails are extended across the p+ ring on Metal1 onto the n+ ring, and the p+ ring's Metal1 and contacts stop M1.e short of each crossing, which leaves a contact pitch of 1.14 um there.

The die must leave room for the rings. ``python -m figtox.routed.guardring margin`` gives 4.175 um, the rings' width of 3.48 um plus the 0.695 um by which the rows' NWell reaches past the core. The Makefile passes it to block/flow.tcl as GUARD_RING_MARGIN, which rounds the margin up to whole sites (9 sites, 4.32 um) at the sides and to whole rows (one row, 5.88 um) at the top and bottom. The generator stops when the rings would leave the die.

The rings' ties enter the design's schematic as XGUARD_RING_P (ptap1, VSS) and XGUARD_RING_N (ntap1, VDD), with the length of each ring's centre line as the width.

Guard-ring deck
~~~~~~~~~~~~~~~

rules/guard_ring.drc is the project's KLayout DRC deck for the ring rules. ``python -m figtox.routed.ringcheck GDS ...`` loads the rule table (which the loader compares with the kit), passes every value to the deck as a -rd variable, runs ``klayout -b`` on each layout and reads its report. It prints one line for each rule with its count of markers, and fails on any marker, on a missing or unreadable table, layout or report, on a report that lacks one of the six rule categories, and when KLayout is missing or fails. ``make rings-NAME`` runs it on a routed design after the flow, and ``make rings-dac_array`` on the current-cell array.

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

An opening of one grid step turns a ring into an open shape, which then lies outside every p+ ring's hole, so it is marked under GR.closed, as is a layout with no ring at all. With ``--measure`` the deck also reports the gaps up to GR.gap + 2 um, and the runner prints the least of them. The generators draw the p+ ring exactly GR.gap from what it encloses, so with ``--expect-gap`` the runner also fails unless the least gap equals GR.gap within 1 nm. The lanes of the DDS front end and the current-cell array run the check so.

The deck's cases are drawn at test time by tests/cases/guard_ring_cases.py, directly with gdstk from the table's values, and tests/test_ringcheck.py runs them. A gap at GR.gap passes and one 5 nm below fails GR.gap. A one-grid opening in the p+ ring, the n+ ring or the NWell ring fails GR.closed. A contact pitch at GR.pitch passes and one grid step past fails GR.pitch. Rings one step narrower than GR.width, an NWell ring one step narrower than GR.well and a ring-to-ring space one step below GR.well fail their rules. GR.isolation passes at its value and fails one step below. A missing or garbled table, a missing or truncated layout, a missing KLayout and a report without a category fail.

The deck has known limits. A ring that has no contact at a corner fails GR.pitch even when the pitch measured along its centre line is within GR.pitch, because the grown contacts cover the ring's full width and leave the outer corner bare. tests/test_ringcheck.py keeps this case as an expected failure, and the generators put a contact on every corner. A ring wider than GR.pitch with one row of contacts would fail GR.pitch in the same way. The deck does not check that a ring is covered by Metal1 or tied to a supply, which LVS covers, and it does not handle two p+ rings inside one NWell ring. As written, GR.isolation also holds two logic blocks 20 um apart, since each block's NWell ring is checked against the other's p+ ring.

Seal ring
---------

The test chip's seal ring, figtox_seal_ring, is drawn around a square die whose lower left corner lies at 0,0 by ``python -m figtox.chip.seal --size 1200 --out build/chip/seal_ring.gds``, and ``make seal`` writes it for the 1.2 mm die (CHIP_SIZE). Every dimension comes from the Seal rules and the seal policy values of the rule table, and the ring has the layers and the form of the kit's sealring cell. Each layer is one closed ring.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Layer
     - Ring on a 1.2 mm die
     - Set by
   * - Passiv
     - 25.0 um to 29.2 um from the die edge
     - Seal.offset, Seal.e
   * - EdgeSeal, Activ, pSD, Metal1 to Metal5, TopMetal1, TopMetal2
     - 32.2 um to 36.4 um from the die edge, all with the same two edges
     - Seal.f, Seal.width
   * - Cont
     - 0.16 um wide, 2.02 um inside the outer edge of Activ
     - Seal.c, Seal.d
   * - Via1 to Via4
     - 0.19 um wide, 2.005 um inside
     - Seal.c1, Seal.d
   * - TopVia1
     - 0.42 um wide, 1.89 um inside
     - Seal.c2, Seal.d
   * - TopVia2
     - 0.90 um wide, 1.65 um inside
     - Seal.c3, Seal.d
   * - EdgeSeal.boundary
     - the die
     -

The contact and via rings are centred in the EdgeSeal ring, rounded to the grid towards its outer edge. Each corner is cut by a staircase of five steps of Seal.width (4.2 um), which spans Seal.k (21 um) along both sides, as the kit's sealring cell does. Every ring uses the same staircase moved inward by its own inset, so a ring keeps its width through the steps, and no edge runs at 45 degrees.

The ring's inner edge lies 36.4 um from the die edge. With Pad.d beyond it, it ends 43.9 um in, within Seal.band, the 70 um that the platform's pad.tcl leaves between the die edge and the bond pads. The generator stops when the ring and Pad.d would reach past Seal.band, when a contact or via ring would have less than Seal.d of Activ beside it, and when the die is off the grid or smaller than the corners need (114.8 um).

The kit's DRC finds no violation in the ring of a 1.2 mm die. ``python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/chip/seal_ring.gds --topcell=figtox_seal_ring --no_density`` runs its main deck and its maximal deck, which holds Seal.a to Seal.f, in about 14 s.

Seal check
~~~~~~~~~~

rules/seal.drc is the project's KLayout DRC deck for the ring's closure, which no width or space rule sees. ``python -m figtox.chip.sealcheck GDS`` loads the rule table, passes the seal layers to the deck in one -rd variable (``layers=EdgeSeal=39/0,Activ=1/0,...``), runs ``klayout -b`` and reads its report. It prints one line for each layer with its count of markers, and fails on any marker, on a missing or unreadable table, layout or report, on a layout without exactly one top cell, on a report that lacks a layer's category, and when KLayout is missing or fails. It imports no gdstk, so the system python3 can run it as signoff's fault command. ``make seal-check`` runs it after ``make seal`` in the test chip's lane.

Each layer is a category of the report. The deck merges the layer's shapes and marks them unless they form exactly one polygon with exactly one hole, and it marks the whole layout when the layer has no shape. An opening of one grid step keeps every width and space of the kit's rules and only takes the hole away. In the kit's DRC a one-grid opening in the Via2 ring passes, and a 1 um opening in Metal1 shows only as M1.c and CntB.h markers where the Cont ring below it is left bare.

The deck's cases are drawn at test time by tests/cases/seal_ring_cases.py, which draws the ring with the generator and then changes it, and tests/test_sealcheck.py runs them. The rings of a 300 um and a 1.2 mm die pass. An opening of one grid step in any one of the 18 layers, across a side or (for Metal1, Cont, TopVia2 and Passiv) through a corner's steps, fails that layer alone, as does the fault's 1 um opening in Metal1. A second Metal1 ring, a Metal1 island in the hole, a bar across the hole and a filled hole fail Metal1. A missing layer fails that layer, and an empty layout fails every layer. A missing or garbled layers variable stops the deck. A missing, empty or truncated layout, two top cells, a missing table, a table without a seal layer, a missing or failing KLayout, a report that was not written and a report without a category fail. tests/test_seal.py checks the generator's places, widths, enclosures and spaces with KLayout's own checks, and each of its limits at the value and one grid step past it.

Library block
-------------

figtox_library_block is the library's own routed design, in block/library. ``python -m figtox.library.block --out block/library/library.v`` writes it from the catalogue of figtox/library/catalogue.py, so a cell is added to the block by being listed there. Every cell with an output sits between registers of figtox_dff_1. Its inputs come from a chain of launch registers that starts at D, so every input can be set through one port, and each of its outputs is captured by a register of its own. The captured bits are folded into the ports OUT by trees of figtox_xor2_1, four bits a port, and a group of one bit passes through figtox_buf_1. RESET_B reaches the clears through one figtox_buf_4 for every ten registers, and CLK through a clock tree of figtox_buf_4 that the flow builds. The fill cells are placed by the flow, so the block holds every row cell of the library. tests/test_libraryblock.py checks that the committed Verilog is the generator's, that every cell of the typical Liberty with an output is held and sits between registers, and that a list with an unknown cell, a cell without an output or a cell listed twice fails.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - CLK
     - in
     - 1
     - clock of every register
   * - RESET_B
     - in
     - 1
     - clears every register while low
   * - D
     - in
     - 1
     - serial input of the launch chain
   * - OUT
     - out
     - 4
     - parity of each group of captured bits

Its constraints (block/library/library.sdc) set a 200 MHz clock on CLK with 0.1 ns of uncertainty, 0.5 ns of output delay, figtox_buf_1 driving the inputs and 20 fF on the outputs. D and RESET_B arrive 1 ns after CLK, as from registers of a block beside it behind a tree like this one's, which also keeps the hold check of the first launch register clear of the tree's latency. The block is placed, routed, compared with its source, ringed and written as a schematic like every routed design, and ``make rings-library`` runs the guard-ring deck on it. It is the routed entry of signoff/figtox.toml, whose routed check runs the kit's DRC and an LVS on it and confirms that it holds every row cell as now drawn.

The flow writes the worst path of each group at the slow corner to worst_paths_slow.rpt. ``make slack-library`` runs ``python -m figtox.routed.slack`` on it, which takes the worst setup path, looks up the Liberty delay of every cell on it (the launch clock, the data path and the capture clock) at the timer's input slew and output load, adds the setup time from the flip-flop's table or the output delay, and compares the slack so summed with the timer's. The hand sum leaves out wire delays, so it must agree within 10% of the data path's delay. tests/test_slack.py covers a path to an output port and one to a register, a difference just past the limit on either side, a Liberty with the XOR2's tables doubled, a path from an input port, an unreadable line, a truncated report and a missing file or cell.

The block of commit 8197571 holds 20 launch registers, the 12 cells under test, 16 capture registers, 4 reset buffers and 12 figtox_xor2_1 that fold the captured bits into OUT. The flow added 5 clock buffers and 577 fills, on a die of 95.52 x 94.08 um, rings included. The routed check of that commit's ``signoff run signoff/figtox.toml`` found no DRC violation, matched 1270 devices in LVS and found every row cell as now drawn. With the Liberty files of commit 312c4ad the flow builds the same clock tree and fills and prints the worst slacks below, from parasitics estimated on the global routes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - typ_3p3V_25C
     - 3.235
     - 0.197
   * - slow_3p0V_125C
     - 2.659
     - 0.352
   * - fast_3p6V_m40C
     - 3.546
     - 0.113

The worst setup path at the slow corner runs from capture3 through two figtox_xor2_1 to OUT[3]. Summed by hand from the Liberty, the launch clock takes 0.469 ns through two figtox_buf_4, clock to Q 0.535 ns and the two XOR2 0.734 ns, so the data path takes 1.269 ns and the slack is 2.662 ns, against the timer's 2.659 ns.

DDS front end
-------------

The DDS front end, figtox_dds_frontend, holds the 6-bit phase accumulator and the decoder that turns the phase word into the switch signals of the current cells, and is routed by the flow above. Its design, ports, bench and results are on the page DDS front end.

Test structures
---------------

.. list-table::
   :header-rows: 1

   * - Structure
     - Measures
     - Layout
     - Page
   * - figtox_ringosc
     - the inverter's delay, as a ring frequency divided by 16
     - routed, block/ringosc
     - Ring oscillator
   * - figtox_shiftreg
     - the flip-flop's capture at 200 MHz, in a chain of 64
     - routed, block/shiftreg
     - Shift register
   * - figtox_dac_array
     - the weights and mismatch of the DAC's 15 current cells
     - drawn by ``python -m figtox.array.layout``
     - Current-cell array, and Current-cell array: Monte Carlo
   * - figtox_capture
     - the readout of the front end's 31 outputs at SOUT, through figtox_buf_16 into a pad and 10 pF
     - routed, block/capture
     - Serial registers
   * - figtox_enables
     - the loading of the array's 15 enables
     - routed, block/enables
     - Serial registers

Sign-off
--------

Each configuration of signoff/ judges one part, includes the locked limits file of its name (signoff/NAME.limits.toml) and is run with ``signoff run signoff/NAME.toml``. Only a run that ends SIGNOFF PASS is signed off. Items not met yet are listed in signoff/pending, which is locked.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Judges
     - Benches
     - Faults
   * - figtox
     - the fourteen row cells, and the library block in its routed check
     - table1
     -
   * - dds_frontend
     - figtox_dds_frontend, routed
     - decoder
     - cut_complementor_input, guard_ring_gap
   * - ringosc
     - figtox_ringosc, routed
     - ringosc
     -
   * - shiftreg
     - figtox_shiftreg, routed
     - shiftreg
     -
   * - dac_array
     - figtox_dac_array
     - array_sum, array_mc
     - array_miswired_unit
   * - capture
     - figtox_capture, routed
     - capture
     - swapped_capture_inputs
   * - enables
     - figtox_enables, routed
     - enables
     -
   * - testchip
     - the locked rows of the chip, not built yet, and the seal ring's fault
     -
     - seal_ring_break

signoff/figtox.toml judges the cells by DRC and LVS in the kit's decks, abutment in every pair and flip, extraction, LEF, originality, logic, Liberty and arcs at every corner, and the committed LEF, Liberty and Verilog views against a fresh build. Its routed check runs the kit's DRC and an LVS on the library block and confirms that it holds every row cell as now drawn. Its bench, benches/table1.sp, drives the four codes of A1 and A2 through figtox_therm2_1 at every corner, and table1.errors counts the outputs R1 to R3 that are not within 10% of the rail given by Table 1 of the reference paper. Each structure's configuration runs DRC, LVS and extraction on its layout, and its benches on the extracted netlist at every corner, array_mc at the typical corner only.

``make signoff-NAME`` builds what one configuration judges and then runs signoff on it. This is the configuration's lane.

.. list-table::
   :header-rows: 1

   * - Lane
     - Built before signoff runs
   * - shiftreg
     - the routed chain, and its guard-ring check
   * - dds_frontend
     - the routed front end, and its guard-ring check with the least gap
   * - dac_array
     - the array's layout, and its guard-ring check with the least gap
   * - ringosc
     - the routed ring oscillator, and its guard-ring check
   * - figtox
     - the unit tests, the extracted cells, the Liberty files, the midpoint, pulse and driver checks, the Verilog models, the LEF views, synthesis, and the library block with its guard-ring check and its hand sum of the worst setup path
   * - capture
     - the routed register, its guard-ring check, its gate-level simulation and the pad-load check, and after signoff the comparison of its slowest SCLK to SOUT with the Liberty
   * - enables
     - the routed register, its guard-ring check and its gate-level simulation
   * - testchip
     - the seal ring, and its seal check

Continuous integration
----------------------

CI runs ``bash .ci/run`` on a clean clone. The script installs what the distribution lacks, stops when a tool, the kit or the routing flow's platform is missing, runs ``make test`` and then prints signoff/pending.

``make test`` runs one lane a configuration, all side by side (``make -k -j 16 lanes``), so a lane that fails leaves the others to finish. The shift register's signoff run, whose bench is the longest, runs at normal priority, as do the routing flows, the layouts, the extraction and the writers of the views. Every other signoff run, the characterisation, the midpoint and pulse checks, synthesis, the guard-ring checks and the unit tests run under ``nice -n 10``. Every stage logs its lane, its wall time and its processor time to build/lanes/stages.tsv, and prints its wall time as it ends.

At the end, ``python -m figtox.ci.lanes build/lanes/stages.tsv`` prints the lane table. It gives each lane's stage count, the minutes at which the lane started and ended, its wall minutes, its core-minutes and its status, with the failed stages named, and a last row for the whole run. ``make test`` fails when a lane fails or the table cannot be read.

``bash .ci/run`` on a clean clone of commit 65ed455 with an empty HOME gave the table below on 6 cores of the 8-core machine (``taskset -c 2-7``), while a 2-core run of the same tree held the other two. Every configuration ended SIGNOFF PASS, or SIGNOFF OPEN on its pending rows only.

.. list-table::
   :header-rows: 1

   * - Lane
     - Started (min)
     - Ended (min)
     - Core-minutes
   * - dds_frontend
     - 0.0
     - 26.9
     - 21.0
   * - figtox
     - 0.0
     - 25.3
     - 35.7
   * - capture
     - 0.0
     - 24.5
     - 16.2
   * - shiftreg
     - 0.0
     - 24.5
     - 60.4
   * - ringosc
     - 0.0
     - 14.3
     - 4.4
   * - dac_array
     - 0.0
     - 13.1
     - 9.4
   * - tests
     - 0.2
     - 13.1
     - 3.5
   * - enables
     - 0.0
     - 7.8
     - 2.9
   * - testchip
     - 0.0
     - 1.6
     - 0.5
   * - library (block and rings of the figtox lane)
     - 0.0
     - 0.4
     - 0.2
   * - all lanes
     - 0.0
     - 26.9
     - 154.3

Commit 6e8c473, whose tree differs from 65ed455 only by the chip's layout, took 82.6 minutes and 162.9 core-minutes under ``taskset -c 0,1`` on 2 cores of the same machine, the front end's and the library's lanes ending last. That is over the 60 minutes that CI is planned for, which holds on the 8-core machine only.

Package layout
--------------

.. list-table::
   :header-rows: 1

   * - Package
     - Holds
   * - figtox/library
     - the rule table's loader, the row template, the device helpers, the cells' layouts (cells/), the catalogue of cells, the writers of the GDS, LEF and Verilog views, the synthesis check and the writer of the library block
   * - figtox/characterise
     - the characteriser (corners, jobs, combinational and sequential benches, the Liberty writer), the Liberty and wave readers, the midpoint and pulse checks and the datasheet with the driver check
   * - figtox/routed
     - the netlist comparison, the block schematic, the guard rings, the guard-ring check and the hand sum of a worst setup path
   * - figtox/array
     - the current-cell array's weights, schematic, layout and benches, their post scripts, the Pelgrom estimate and the Monte Carlo page
   * - figtox/decoder
     - the DDS front end's reference model, which is also the decoder bench's post script, and the writer of the decoder bench
   * - figtox/ringosc
     - the ring oscillator bench's post script and the hand estimate
   * - figtox/shiftreg
     - the chain's Verilog writer and clock margins, and the shift-register bench's post script
   * - figtox/registers
     - the capture and enable registers' Verilog writer, their benches' writers and post scripts, the pad-load check and the gate-level simulation
   * - figtox/padout.py
     - the pad and board load of a pad output and the reader of its eye, shared by the capture and chain benches
   * - figtox/chip
     - the test chip's seal ring and seal check, its Verilog writer, the netlist check, the structures' abstracts, the layout merge and the schematic writer
   * - figtox/ci
     - the bench timer and the lane table
