* dff_pulse: one clock or clear pulse of width {width} into figtox_dff_1, Q read at the end
xdut d clk reset_b q vdd vss figtox_dff_1
vsupply vdd 0 {vdd}
vground vss 0 0
cload q 0 4.5f

* clock_high: D high, one high clock pulse at 2 ns
* clock_low: the clock rises at 0.8 ns while D is low, D rises at 1.2 ns, and the low pulse starts at 2 ns
* clear_low: a clock pulse at 0.5 ns stores the high D, and RESET_B falls at 2 ns
vreset reset_b 0 {reset}
vclk clk 0 {clock}
vd d 0 {data}

.control
tran 1p 6n 0 20p
meas tran q_end find v(q) at=5.9n
meas tran supply find v(vdd) at=5.9n
let high = q_end / supply
print high
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata pulse.txt v(clk) v(q)
.endc
.end
