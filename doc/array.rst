Current-cell array: Monte Carlo
===============================

.. written by python -m figtox.arrayreport from build/signoff/array_schematic/report.json; do not edit

Each cell's share of the full scale, I_K / (O_K x FS / 126), was simulated over 200 mismatch samples of figtox_dac_array at typ_3p3V_25C, on the schematic netlist. The estimate is Pelgrom's for independent unit sources of W/L = 1.00/4.00 um at a gm/Id of 2.277 /V, whose relative sigma is 0.891%, scaled by the square root of (1 / O_K) (1 - O_K / 126).

The run was:

| array_schematic, verdict FAIL, signoff 1.6c
| benches/array_mc.sp f941a5d5826b
| benches/array_sum.sp 03295ab1806d
| cells/figtox_dac_array.spice 8d8a1ac41167

.. list-table::
   :header-rows: 1

   * - Figure
     - Units
     - Sigma
     - Limit
     - Estimate
     - Sigma / limit
   * - ratio_0
     - 6
     - 0.00393
     - 0.01225
     - 0.00355
     - 0.321
   * - ratio_1
     - 13
     - 0.00225
     - 0.00832
     - 0.00234
     - 0.270
   * - ratio_2
     - 13
     - 0.00234
     - 0.00832
     - 0.00234
     - 0.282
   * - ratio_3
     - 13
     - 0.00204
     - 0.00832
     - 0.00234
     - 0.245
   * - ratio_4
     - 12
     - 0.00261
     - 0.00866
     - 0.00245
     - 0.301
   * - ratio_5
     - 12
     - 0.00210
     - 0.00866
     - 0.00245
     - 0.243
   * - ratio_6
     - 10
     - 0.00279
     - 0.00949
     - 0.00270
     - 0.294
   * - ratio_7
     - 10
     - 0.00274
     - 0.00949
     - 0.00270
     - 0.288
   * - ratio_8
     - 9
     - 0.00296
     - 0.01000
     - 0.00286
     - 0.296
   * - ratio_9
     - 8
     - 0.00315
     - 0.01061
     - 0.00305
     - 0.297
   * - ratio_10
     - 7
     - 0.00337
     - 0.01134
     - 0.00327
     - 0.297
   * - ratio_11
     - 5
     - 0.00376
     - 0.01342
     - 0.00390
     - 0.280
   * - ratio_12
     - 4
     - 0.00448
     - 0.01500
     - 0.00438
     - 0.299
   * - ratio_13
     - 3
     - 0.00509
     - 0.01732
     - 0.00508
     - 0.294
   * - ratio_14
     - 1
     - 0.00878
     - 0.03000
     - 0.00887
     - 0.293

The greatest share of its limit is that of ratio_0, 0.321.
