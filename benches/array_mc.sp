* array_mc: one mismatch sample of the current-cell array, each cell alone and then all 15
* written by python -m figtox.array.deck, from the weights of figtox/array.py; do not edit
xdut en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 iout ioutb iref vdd vss figtox_dac_array
vsupply vdd 0 {vdd}
vground vss 0 0

* 10uA into the reference's drain, and both outputs held at 1.65 V
ireference vdd iref 10u
vout iout 0 1.65
voutb ioutb 0 1.65

* code K enables cell K alone for K = 0 to 14, and code 15 every cell
vcode code 0 0
ben0 en0 0 v = (abs(v(code) - 0) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben1 en1 0 v = (abs(v(code) - 1) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben2 en2 0 v = (abs(v(code) - 2) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben3 en3 0 v = (abs(v(code) - 3) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben4 en4 0 v = (abs(v(code) - 4) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben5 en5 0 v = (abs(v(code) - 5) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben6 en6 0 v = (abs(v(code) - 6) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben7 en7 0 v = (abs(v(code) - 7) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben8 en8 0 v = (abs(v(code) - 8) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben9 en9 0 v = (abs(v(code) - 9) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben10 en10 0 v = (abs(v(code) - 10) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben11 en11 0 v = (abs(v(code) - 11) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben12 en12 0 v = (abs(v(code) - 12) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben13 en13 0 v = (abs(v(code) - 13) < 0.5 || v(code) > 14.5) ? {vdd} : 0
ben14 en14 0 v = (abs(v(code) - 14) < 0.5 || v(code) > 14.5) ? {vdd} : 0

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
dc vcode 0 15 1
let cell = v(code)
setscale cell
wrdata array_mc.txt v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10)
+ v(en11) v(en12) v(en13) v(en14) v(xdut.enb_0) v(xdut.enb_1) v(xdut.enb_2) v(xdut.enb_3)
+ v(xdut.enb_4) v(xdut.enb_5) v(xdut.enb_6) v(xdut.enb_7) v(xdut.enb_8) v(xdut.enb_9) v(xdut.enb_10)
+ v(xdut.enb_11) v(xdut.enb_12) v(xdut.enb_13) v(xdut.enb_14) i(vout) i(voutb)
.endc
.end
