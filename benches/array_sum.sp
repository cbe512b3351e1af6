* array_sum: the current-cell array with cells 0 to K enabled, for K = 0 to 14
* written by python -m figtox.array.deck, from the weights of figtox/array.py; do not edit
xdut en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 iout ioutb iref vdd vss figtox_dac_array
vsupply vdd 0 {vdd}
vground vss 0 0

* 10uA into the reference's drain, and both outputs held at 1.65 V
ireference vdd iref 10u
vout iout 0 1.65
voutb ioutb 0 1.65

* every enable starts low
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ven8 en8 0 0
ven9 en9 0 0
ven10 en10 0 0
ven11 en11 0 0
ven12 en12 0 0
ven13 en13 0 0
ven14 en14 0 0

* the control block sees no .param, so the supply reaches the enables as a vector
.csparam supply={vdd}

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
* cells 0 to 0
alter ven0 dc = $&const.supply
op
let last_cell = 0
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
set appendwrite
unset wr_vecnames
* cells 0 to 1
alter ven1 dc = $&const.supply
op
let last_cell = 1
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 2
alter ven2 dc = $&const.supply
op
let last_cell = 2
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 3
alter ven3 dc = $&const.supply
op
let last_cell = 3
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 4
alter ven4 dc = $&const.supply
op
let last_cell = 4
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 5
alter ven5 dc = $&const.supply
op
let last_cell = 5
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 6
alter ven6 dc = $&const.supply
op
let last_cell = 6
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 7
alter ven7 dc = $&const.supply
op
let last_cell = 7
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 8
alter ven8 dc = $&const.supply
op
let last_cell = 8
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 9
alter ven9 dc = $&const.supply
op
let last_cell = 9
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 10
alter ven10 dc = $&const.supply
op
let last_cell = 10
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 11
alter ven11 dc = $&const.supply
op
let last_cell = 11
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 12
alter ven12 dc = $&const.supply
op
let last_cell = 12
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 13
alter ven13 dc = $&const.supply
op
let last_cell = 13
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cells 0 to 14
alter ven14 dc = $&const.supply
op
let last_cell = 14
setscale last_cell
wrdata array_sum.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* the unit sources at full scale, each drain against VSS
unset appendwrite
set wr_vecnames
wrdata array_tails.txt v(vss) v(xdut.tail_0_0) v(xdut.tail_0_1) v(xdut.tail_0_2) v(xdut.tail_0_3)
+ v(xdut.tail_0_4) v(xdut.tail_0_5) v(xdut.tail_1_0) v(xdut.tail_1_1) v(xdut.tail_1_2)
+ v(xdut.tail_1_3) v(xdut.tail_1_4) v(xdut.tail_1_5) v(xdut.tail_1_6) v(xdut.tail_1_7)
+ v(xdut.tail_1_8) v(xdut.tail_1_9) v(xdut.tail_1_10) v(xdut.tail_1_11) v(xdut.tail_1_12)
+ v(xdut.tail_2_0) v(xdut.tail_2_1) v(xdut.tail_2_2) v(xdut.tail_2_3) v(xdut.tail_2_4)
+ v(xdut.tail_2_5) v(xdut.tail_2_6) v(xdut.tail_2_7) v(xdut.tail_2_8) v(xdut.tail_2_9)
+ v(xdut.tail_2_10) v(xdut.tail_2_11) v(xdut.tail_2_12) v(xdut.tail_3_0) v(xdut.tail_3_1)
+ v(xdut.tail_3_2) v(xdut.tail_3_3) v(xdut.tail_3_4) v(xdut.tail_3_5) v(xdut.tail_3_6)
+ v(xdut.tail_3_7) v(xdut.tail_3_8) v(xdut.tail_3_9) v(xdut.tail_3_10) v(xdut.tail_3_11)
+ v(xdut.tail_3_12) v(xdut.tail_4_0) v(xdut.tail_4_1) v(xdut.tail_4_2) v(xdut.tail_4_3)
+ v(xdut.tail_4_4) v(xdut.tail_4_5) v(xdut.tail_4_6) v(xdut.tail_4_7) v(xdut.tail_4_8)
+ v(xdut.tail_4_9) v(xdut.tail_4_10) v(xdut.tail_4_11) v(xdut.tail_5_0) v(xdut.tail_5_1)
+ v(xdut.tail_5_2) v(xdut.tail_5_3) v(xdut.tail_5_4) v(xdut.tail_5_5) v(xdut.tail_5_6)
+ v(xdut.tail_5_7) v(xdut.tail_5_8) v(xdut.tail_5_9) v(xdut.tail_5_10) v(xdut.tail_5_11)
+ v(xdut.tail_6_0) v(xdut.tail_6_1) v(xdut.tail_6_2) v(xdut.tail_6_3) v(xdut.tail_6_4)
+ v(xdut.tail_6_5) v(xdut.tail_6_6) v(xdut.tail_6_7) v(xdut.tail_6_8) v(xdut.tail_6_9)
+ v(xdut.tail_7_0) v(xdut.tail_7_1) v(xdut.tail_7_2) v(xdut.tail_7_3) v(xdut.tail_7_4)
+ v(xdut.tail_7_5) v(xdut.tail_7_6) v(xdut.tail_7_7) v(xdut.tail_7_8) v(xdut.tail_7_9)
+ v(xdut.tail_8_0) v(xdut.tail_8_1) v(xdut.tail_8_2) v(xdut.tail_8_3) v(xdut.tail_8_4)
+ v(xdut.tail_8_5) v(xdut.tail_8_6) v(xdut.tail_8_7) v(xdut.tail_8_8) v(xdut.tail_9_0)
+ v(xdut.tail_9_1) v(xdut.tail_9_2) v(xdut.tail_9_3) v(xdut.tail_9_4) v(xdut.tail_9_5)
+ v(xdut.tail_9_6) v(xdut.tail_9_7) v(xdut.tail_10_0) v(xdut.tail_10_1) v(xdut.tail_10_2)
+ v(xdut.tail_10_3) v(xdut.tail_10_4) v(xdut.tail_10_5) v(xdut.tail_10_6) v(xdut.tail_11_0)
+ v(xdut.tail_11_1) v(xdut.tail_11_2) v(xdut.tail_11_3) v(xdut.tail_11_4) v(xdut.tail_12_0)
+ v(xdut.tail_12_1) v(xdut.tail_12_2) v(xdut.tail_12_3) v(xdut.tail_13_0) v(xdut.tail_13_1)
+ v(xdut.tail_13_2) v(xdut.tail_14_0)
.endc
.end
