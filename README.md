# FIGTOX

FIGTOX is a library of 3.3 V thick-oxide standard cells for IHP SG13G2, built on the kit's sg13_hv_nmos and sg13_hv_pmos devices, together with the shuttle test structures of a ROM-less direct digital synthesiser front end. Every layout is generated in Python with gdstk from one rule table (rules/sg13g2_hv.toml), which records where each value was taken from in the kit and is compared with the kit at every build.

| cell | function | sites | size (um) |
|---|---|---|---|
| figtox_inv_1 | Y = !A | 3 | 1.44 x 5.88 |
| figtox_nand2_1 | Y = !(A & B) | 5 | 2.40 x 5.88 |
| figtox_nor2_1 | Y = !(A \| B) | 5 | 2.40 x 5.88 |
| figtox_xor2_1 | X = A ^ B | 10 | 4.80 x 5.88 |
| figtox_therm2_1 | R1 = A1 \| A2, R2 = A1, R3 = A1 & A2 | 18 | 8.64 x 5.88 |
| figtox_cellctl_1 | SA = !(M & (N \| (R & C))), SB = !M & (N \| (R & C)) | 18 | 8.64 x 5.88 |
| figtox_tie_1 | HI = 1, LO = 0 | 3 | 1.44 x 5.88 |
| figtox_buf_1 | X = A | 5 | 2.40 x 5.88 |
| figtox_buf_4 | X = A | 10 | 4.80 x 5.88 |
| figtox_buf_16 | X = A, the pad driver for a 10 pF board load | 36 | 17.28 x 5.88 |
| figtox_mux2_1 | X = S ? A1 : A0 | 11 | 5.28 x 5.88 |
| figtox_dff_1 | Q = D at the rising edge of CLK, RESET_B low clears Q | 29 | 13.92 x 5.88 |
| figtox_fill_1 | row fill | 1 | 0.48 x 5.88 |
| figtox_fill_2 | row fill | 2 | 0.96 x 5.88 |

The library manual is doc/library.rst. The DDS front end, the current-cell array, the ring oscillator, the shift register, the serial registers and the test chip have pages of their own in doc/, and doc/design_review.rst lists the findings of the design reviews.

## Set-up and build

The machine needs the kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11, ngspice, Magic, Netgen, KLayout, OpenROAD with OpenSTA, Yosys and the `signoff` command. `.ci/run` installs the distribution packages that the build uses.

    make          # layout, LEF, extraction, Liberty at three corners, Verilog models, routed designs, the array
    make test     # unit tests, the whole build, and signoff run on every configuration, one lane each

`make` installs the Python packages that the project imports into `.venv`. The built views land in build/. `make views` copies the LEF, Liberty and Verilog views over the committed ones in lef/, lib/ and cells/, which signoff's rebuilt check compares with a fresh build.

`make block` places and routes every design that has a folder with a config.mk in block/, such as the library block (block/library/, every cell between registers, written by `python -m figtox.library.block`), the DDS front end (block/dds_frontend/, a phase accumulator and its decoder), the ring oscillator (block/ringosc/), the 64-stage shift register (block/shiftreg/) and the capture and enable registers (block/capture/, block/enables/, written by `python -m figtox.registers.verilog`), and `make design DESIGN=name` routes one. Each runs block/flow.tcl, compares the final netlist with the design's Verilog with `python -m figtox.routed.netcompare` and stops on a difference, merges the cells' GDS into the routed layout with block/merge.py, draws the guard rings around the rows with `python -m figtox.routed.guardring draw`, and writes the schematic with `python -m figtox.routed.blocknet`. The results land in build/block/<design>/.

`make array` draws the current-cell array of the DAC, figtox_dac_array, into build/array/ with `python -m figtox.array.layout`. Its schematic, cells/figtox_dac_array.spice, is written from the weights by `python -m figtox.array.schematic schematic` and committed. `make rings-NAME` runs the project's guard-ring deck, rules/guard_ring.drc, on one routed design or on the array (`make rings-dac_array`) with `python -m figtox.routed.ringcheck`.

`make seal` draws the test chip's seal ring, figtox_seal_ring, around the 1.2 mm die into build/chip/seal_ring.gds with `python -m figtox.chip.seal`, and `make seal-check` runs the project's seal check, rules/seal.drc, on it with `python -m figtox.chip.sealcheck`.

`make midpoint` simulates every delay and slew table of the typical Liberty at the middle of each grid square and fails when one misses 5% or 2 ps and is not listed in lib/midpoint_misses.txt.

`make finestep` simulates the Liberty entries listed in lib/finestep_points.txt again on the extracted cells, halving the time step until a halving moves the figure by less than 0.1 ps, and fails when one lies more than 5% or 2 ps from the committed table.

`make synth` maps tests/cases/dds_accumulator.v, a clocked design with an asynchronous reset, onto lib/figtox_typ_3p3V_25C.lib with Yosys' standard script and writes the netlist to build/synth. It fails when the netlist holds any cell that is not a FIGTOX cell of that Liberty, or when Yosys cannot prove it equivalent to the RTL through the cells' models in cells/. `SYNTH_LIB` and `SYNTH_MODELS` name another Liberty file and other model folders for a trial.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. The cell library and every test structure have a configuration of their own in signoff/, each including its locked limits file:

| configuration | judges |
|---|---|
| figtox | the cell library, with the library block (block/library/) as its routed check |
| dds_frontend | figtox_dds_frontend, the decoder bench and two faults |
| ringosc | figtox_ringosc and its bench |
| shiftreg | figtox_shiftreg and the 80-bit chain bench |
| dac_array | figtox_dac_array, its sums, its Monte Carlo run and one fault |
| capture | figtox_capture, the capture bench and one fault |
| enables | figtox_enables and the enable bench |
| testchip | the chip, not built yet, which stays open on its pending rows, and the seal ring's fault |

`make signoff-NAME` builds what one configuration judges and runs `signoff run signoff/NAME.toml` on it, as one lane. `make test` runs every lane side by side. The chain's lane runs at normal priority and every other lane under `nice -n 10`, because the chain's bench is the longest. Each stage prints its wall time, and at the end `python -m figtox.ci.lanes` prints each lane's wall time and processor time in core-minutes from build/lanes/stages.tsv. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows of signoff/pending, the list of every figure not yet met and every part of the specification not yet built.
