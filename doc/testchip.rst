Test chip
=========

figtox_testchip joins the test structures on one 1.2 mm die inside a ring of sg13g2_io pads. Its Verilog, block/testchip/testchip.v, is written by ``python -m figtox.chip.verilog``, and tests/test_chipnet.py checks that the committed file is that output. The pad flow of the platform builds the ring from it. Each pad is one kit instance, and corners, IO fillers and bond pads are left to the flow's place_corners, place_io_fill and place_bondpad, so they are not in the Verilog.

Pads
----

Every pad is an sg13g2_IOPadAnalog or a supply pad of the kit. The level-shifting pads (sg13g2_IOPadIn, IOPadOut, IOPadTriOut and IOPadInOut) hold sg13_lv devices on vdd and are never used. Inputs reach the structures through padres, the pad's secondary protection. Outputs and the array's pins use the pad pin, because the 587 ohm of padres would drop about 0.7 V at the array's full scale. Every pad connects iovdd, iovss, vdd and vss to the nets IOVDD, IOVSS, VDD and VSS, which the ring's buses join by abutment.

.. list-table::
   :header-rows: 1

   * - Pad
     - Instance
     - Cell and pin
     - Net inside
     - Structure and pin
   * - CLK
     - pad_clk
     - IOPadAnalog padres
     - clock
     - frontend CLK, chain CLK
   * - RESET_B
     - pad_reset_b
     - IOPadAnalog padres
     - clear_b
     - RESET_B of frontend, ringosc, chain, capture and enables
   * - FCW[5:0]
     - pad_fcw5 to pad_fcw0
     - IOPadAnalog padres
     - frequency_word[5:0]
     - frontend FCW[5:0]
   * - SCLK
     - pad_sclk
     - IOPadAnalog padres
     - capture_clock
     - capture SCLK
   * - CAPTURE
     - pad_capture
     - IOPadAnalog padres
     - capture_load
     - capture CAPTURE
   * - ECLK
     - pad_eclk
     - IOPadAnalog padres
     - enable_clock
     - enables ECLK
   * - SDI
     - pad_sdi
     - IOPadAnalog padres
     - enable_data
     - enables SDI
   * - EN
     - pad_en
     - IOPadAnalog padres
     - ring_enable
     - ringosc EN
   * - D
     - pad_d
     - IOPadAnalog padres
     - chain_data
     - chain D
   * - SOUT
     - pad_sout
     - IOPadAnalog pad
     - SOUT
     - capture SOUT
   * - OUT
     - pad_out
     - IOPadAnalog pad
     - OUT
     - ringosc OUT
   * - Q
     - pad_q
     - IOPadAnalog pad
     - Q
     - chain Q
   * - IREF, IOUT, IOUTB
     - pad_iref, pad_iout, pad_ioutb
     - IOPadAnalog pad
     - IREF, IOUT, IOUTB
     - array IREF, IOUT, IOUTB
   * - VDD
     - pad_vdd
     - IOPadVdd vdd
     - VDD
     - VDD of every structure
   * - VSS
     - pad_vss
     - IOPadVss vss
     - VSS
     - VSS of every structure
   * - IOVDD
     - pad_iovdd
     - IOPadIOVdd iovdd
     - IOVDD
     - the clamps
   * - IOVSS
     - pad_iovss
     - IOPadIOVss iovss
     - IOVSS
     - the clamps

The chip has 24 pads, 14 inputs, 3 outputs, 3 array pins and 4 supplies. The platform's pad flow sets the IO rows 140 um inside the die edge, so each side holds seven 80 um pads between 180 um corners, 28 sites in all, and 4 stay free.

SOUT, OUT and Q are each driven by the figtox_buf_16 of their structure, the capture register, the ring oscillator and the chain.

No net inside differs from its pad's port only in case. The chip's schematic is SPICE, which ignores case, so a net named reset_b behind the port RESET_B would join the two ends of the pad's protection resistor there.

Structures
----------

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Wiring
   * - frontend
     - figtox_dds_frontend
     - SA[14:0], SB[14:0] and SYNC onto sa, sb and sync
   * - ringosc
     - figtox_ringosc
     - EN from its pad, OUT onto its pad
   * - chain
     - figtox_shiftreg
     - clocked by CLK, D and Q on their pads
   * - capture
     - figtox_capture
     - D[14:0] = sa[14:0], D[29:15] = sb[14:0], D[30] = sync
   * - enables
     - figtox_enables
     - EN[14:0] onto enable[14:0]
   * - array
     - figtox_dac_array
     - EN[k] = enable[k], so stage k of the enable register switches cell k

Bus pins are written one net a bit, most significant bit first, so that each bit of the capture register's and the array's inputs can be read in the file. The structures' source Verilog leaves the supplies to the flow, and the chip's Verilog connects VDD and VSS of each structure to the nets of the supply pads.

Layout
------

``make chip`` builds the chip's layout in build/chip in the testchip lane. It first writes an abstract LEF of each structure. The routed blocks' come from their final OpenROAD databases through write_abstract_lef in block/testchip/abstract.tcl, with every used routing layer obstructed over the block. The array has no database, so ``python -m figtox.chip.abstract`` writes its LEF from its GDS. Its ports are the labels that lie on pin shapes, its boundary is prBoundary, and each pin keeps a channel to the bottom edge free of obstruction on Metal1 to Metal5.

block/testchip/chip.tcl then builds the chip in OpenROAD. It counts the pads of each side against the seven sites and stops when a side or the ring is over, places the ring with the commands of the platform's pad.tcl, places the structures at fixed points, draws the supply, and routes the signals on Metal2 to Metal5. pad.tcl itself is not sourced, because its place_bondpad matches instances named sg13g2_IOPad* and the chip's pads are named pad_*.

.. list-table::
   :header-rows: 1

   * - Side
     - Pads, west and east from the bottom, north and south from the left
   * - South
     - IREF, IOUTB, VDD, VSS, IOUT
   * - West
     - ECLK, SDI, SCLK, CAPTURE, SOUT, IOVDD
   * - North
     - FCW[5] to FCW[0], CLK
   * - East
     - IOVSS, EN, OUT, RESET_B, D, Q

.. list-table::
   :header-rows: 1

   * - Instance
     - Lower left (um)
     - Supply drops
   * - enables
     - 370, 420
     - down
   * - array
     - 500, 420
     - down
   * - ringosc
     - 780, 420
     - down
   * - capture
     - 380, 690
     - up
   * - frontend
     - 540, 700
     - up
   * - chain
     - 700, 690
     - up

The array sits on the south side above its three pads. pdngen draws the platform's VDD and VSS rings on TopMetal1 and TopMetal2 around the core, joined to the pads' vdd and vss buses on TopMetal2, which is the only layer where the buses are open to the core. Under them it draws the same rings on Metal3 and Metal4, joined to the top rings by via stacks along their sides. The blocks fill Metal2 to Metal5 over their area and bring VDD and VSS out only as Metal2 straps inside their guard rings, so pdngen cannot reach them. chip.tcl therefore draws one Metal2 drop from each strap, and from the array's VDD and VSS pins, straight to the ring side below or above the macro, with rows of Via2 into the ring. The macros are placed so that no drop crosses another macro, and chip.tcl stops when one does.

The pad flow marks every net on a pad's pad pin special, and the router leaves special nets alone. That suits the inputs, whose pad net ends at the bond pad, but SOUT, OUT, Q, IREF, IOUT and IOUTB reach their structures on the pad pin. For the routing of these six nets chip.tcl moves their bond pads and chip pins to placeholder nets, and gives their pads a copy of sg13g2_IOPadAnalog without the pad pin's second port at the bond edge, which the global router would otherwise take as the pin and cannot reach. After routing the bond pads and pins return to their nets and the pads to the kit's cell, so the DEF, the netlist and the GDS hold only the kit's cell. IREF, IOUT and IOUTB carry the array's current, up to 1.3 mA, and are routed with 2 um wires like the array's pins.

``python -m figtox.chip.merge`` writes build/chip/figtox_testchip.gds from the routed DEF with KLayout and the kit's layer map. The structures' GDS replace their abstracts, the kit's sg13g2_io.gds and bondpad_70x70.gds give the pad cells as instances, and the seal ring from ``make seal`` is placed at the origin in the top cell. The merge stops when a placed cell finds no layout or the seal ring does not span the die.

``python -m figtox.chip.schematic`` writes build/chip/figtox_testchip.spice from the routed netlist, the blocks' schematics, the array's, and the kit's CDL of the pad cells, which it takes from the PDK. It declares sub! global, and the kit's ptap1 ties join sub! to VSS and IOVSS inside every pad, corner and filler. Bond pads have no devices and are left out. The kit's CDL writes the rppd resistor as res_rppd, which signoff reads as an ideal element, so the writer gives it the model name rppd. It stops when an instance has no subcircuit or a pin that the subcircuit lacks, when two files define one subcircuit differently, and when two nets differ only in case.

The first signoff run of DRC and LVS on the chip used a copy of signoff/testchip.toml with the layout and schematic of build/chip and patience = 4, on two cores. The committed configuration still names no layout, because DRC does not pass.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - lvs
     - 5643 devices and 24 ports match
     - 1745 s, Magic's flat extraction on one core
   * - drc
     - 3916 markers of the recommended pad rules Pad.d1R, Pad.kR and Pad.fR, all in the pad ring, none inside the core
     - 1057 s

Each of the 24 bond pads of the platform's bondpad_70x70 holds 144 TopVia2 under its Passiv opening, which gives the 3456 markers of Pad.kR. Pad.fR and Pad.d1R are met where the kit's bond pad meets its I/O cell. The flattened chip holds about 2.1 million contacts, nearly all in the kit's pad cells, and Magic spends most of the LVS time reading them.

Netlist check
-------------

``python -m figtox.chip.netlist NETLIST`` reads the chip's netlist with the block netlist reader and refuses the following.

.. list-table::
   :header-rows: 1

   * - Refused
     - Reason
   * - a level-shifting pad
     - sg13_lv devices on the 3.3 V vdd bus
   * - any other sg13g2 cell but IOPadAnalog, the four supply pads, corners and fillers
     - not a cell of the 3.3 V ring
   * - no sg13g2_IOPadVdd, an open vdd pin on one, or two on different nets, and the same for sg13g2_IOPadVss and vss
     - no single supply net for the structures
   * - a structure whose VDD is not the vdd net of sg13g2_IOPadVdd, or whose VSS is not the vss net of sg13g2_IOPadVss
     - a macro off the ring's supply
   * - more than 28 pads
     - the ring has 28 sites

It prints each refusal and a line with the pad count, and exits with 1 when anything is refused or the netlist is missing or cannot be read. ``make chip-netlist`` runs it on block/testchip/testchip.v in the testchip lane.

Gate-level simulation
---------------------

``python -m figtox.registers.gatelevel block/testchip/testchip.v`` simulates the chip top in Icarus Verilog with the kit's pad models (sg13g2_io.v under PDK_ROOT), the structures' source Verilog from block/, the cells' models in cells/, and tests/cases/figtox_dac_array_model.v. That file is a behavioural simulation model of the array and not a view of it. Its bus on is EN while the array's VDD is 1 and its VSS is 0, and unknown otherwise. The simulation gives each structure VDD and VSS ports for the chip's connections, in copies under the work folder.

The bench holds VDD and IOVDD at 1, VSS and IOVSS at 0, and every other input low, with the ring oscillator stopped. It pulses RESET_B and checks that every cell is off. It then loads fifteen codes through ECLK and SDI, each with one stage high, and checks after each that exactly the cell of that stage is on. It finally loads every stage high, checks that every cell is on, pulses RESET_B again and checks that every cell is off. A wrong cell is printed as ``wrong: loaded cell K, cell J reads V, expected E``, or with ``after RESET_B`` or ``loaded every cell`` in place of the code.

The kit's model of sg13g2_IOPadAnalog joins pad and padres by two continuous assignments, which hold an unknown value in Icarus Verilog unless the pad is driven harder. The bench therefore drives the input pads at supply strength, like a board. The output pads and the array's pins read unknown in this simulation, so it checks the enables only. ``make gatelevel-testchip`` runs it in the testchip lane before ``signoff run signoff/testchip.toml``.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - block/testchip/testchip.v
     - 0 wrong bits
   * - the fault reversed_enables, the array's enables in reverse order
     - 28 wrong bits, every cell but cell 7
   * - two enables swapped, 3 and 4
     - 4 wrong bits
   * - the enable register's RESET_B on an open net
     - 30 wrong bits, all after RESET_B
   * - the array's VDD on another net
     - every cell unknown at every check
   * - a missing model of the array, a cell, a structure or the kit's pads
     - no run, exit 1
