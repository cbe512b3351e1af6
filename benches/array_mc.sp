* array_mc: one mismatch sample of the current-cell array, each cell alone and then all 15
* written by python -m figtox.arraybench, from the weights of figtox/array.py; do not edit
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
* cell 0 alone
alter ven0 dc = $&const.supply
op
let cell = 0
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
set appendwrite
unset wr_vecnames
* cell 1 alone
alter ven0 dc = 0
alter ven1 dc = $&const.supply
op
let cell = 1
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 2 alone
alter ven1 dc = 0
alter ven2 dc = $&const.supply
op
let cell = 2
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 3 alone
alter ven2 dc = 0
alter ven3 dc = $&const.supply
op
let cell = 3
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 4 alone
alter ven3 dc = 0
alter ven4 dc = $&const.supply
op
let cell = 4
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 5 alone
alter ven4 dc = 0
alter ven5 dc = $&const.supply
op
let cell = 5
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 6 alone
alter ven5 dc = 0
alter ven6 dc = $&const.supply
op
let cell = 6
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 7 alone
alter ven6 dc = 0
alter ven7 dc = $&const.supply
op
let cell = 7
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 8 alone
alter ven7 dc = 0
alter ven8 dc = $&const.supply
op
let cell = 8
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 9 alone
alter ven8 dc = 0
alter ven9 dc = $&const.supply
op
let cell = 9
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 10 alone
alter ven9 dc = 0
alter ven10 dc = $&const.supply
op
let cell = 10
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 11 alone
alter ven10 dc = 0
alter ven11 dc = $&const.supply
op
let cell = 11
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 12 alone
alter ven11 dc = 0
alter ven12 dc = $&const.supply
op
let cell = 12
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 13 alone
alter ven12 dc = 0
alter ven13 dc = $&const.supply
op
let cell = 13
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* cell 14 alone
alter ven13 dc = 0
alter ven14 dc = $&const.supply
op
let cell = 14
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
* all 15 cells, written as cell 15
alter ven0 dc = $&const.supply
alter ven1 dc = $&const.supply
alter ven2 dc = $&const.supply
alter ven3 dc = $&const.supply
alter ven4 dc = $&const.supply
alter ven5 dc = $&const.supply
alter ven6 dc = $&const.supply
alter ven7 dc = $&const.supply
alter ven8 dc = $&const.supply
alter ven9 dc = $&const.supply
alter ven10 dc = $&const.supply
alter ven11 dc = $&const.supply
alter ven12 dc = $&const.supply
alter ven13 dc = $&const.supply
op
let cell = 15
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
.endc
.end
