Current-cell array: Monte Carlo
===============================

.. written by python -m figtox.array.report from build/signoff/dac_array/report.json; do not edit

Each cell's share of the full scale, I_K / (O_K x FS / 126), was simulated over 200 mismatch samples of figtox_dac_array at typ_3p3V_25C, on the extracted netlist. The estimate is Pelgrom's for independent unit sources of W/L = 1.00/4.00 um at a gm/Id of 2.277 /V, whose relative sigma is 0.891%, scaled by the square root of (1 / O_K) (1 - O_K / 126).

The run was:

| dac_array, verdict PASS, signoff 1.6c
| benches/array_mc.sp 11acc4c0c1b0
| benches/array_sum.sp 03295ab1806d
| build/array/figtox_dac_array.gds 3dddb747b56b
| cells/figtox_dac_array.spice 8d8a1ac41167
| tests/faults/array_miswired_unit.patch 77205efdef11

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
     - 0.00391
     - 0.01225
     - 0.00355
     - 0.319
   * - ratio_1
     - 13
     - 0.00250
     - 0.00832
     - 0.00234
     - 0.301
   * - ratio_2
     - 13
     - 0.00243
     - 0.00832
     - 0.00234
     - 0.293
   * - ratio_3
     - 13
     - 0.00255
     - 0.00832
     - 0.00234
     - 0.307
   * - ratio_4
     - 12
     - 0.00228
     - 0.00866
     - 0.00245
     - 0.263
   * - ratio_5
     - 12
     - 0.00241
     - 0.00866
     - 0.00245
     - 0.279
   * - ratio_6
     - 10
     - 0.00277
     - 0.00949
     - 0.00270
     - 0.292
   * - ratio_7
     - 10
     - 0.00261
     - 0.00949
     - 0.00270
     - 0.275
   * - ratio_8
     - 9
     - 0.00289
     - 0.01000
     - 0.00286
     - 0.289
   * - ratio_9
     - 8
     - 0.00308
     - 0.01061
     - 0.00305
     - 0.290
   * - ratio_10
     - 7
     - 0.00341
     - 0.01134
     - 0.00327
     - 0.301
   * - ratio_11
     - 5
     - 0.00395
     - 0.01342
     - 0.00390
     - 0.294
   * - ratio_12
     - 4
     - 0.00458
     - 0.01500
     - 0.00438
     - 0.306
   * - ratio_13
     - 3
     - 0.00495
     - 0.01732
     - 0.00508
     - 0.286
   * - ratio_14
     - 1
     - 0.00947
     - 0.03000
     - 0.00887
     - 0.316

The greatest share of its limit is that of ratio_0, 0.319.
