* decoder: all 64 phase words into the DDS front end, one every 5 ns
xdut w5 w4 w3 w2 w1 w0 sync sa14 sa13 sa12 sa11 sa10
+ sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 sb14 sb13
+ sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1
+ sb0 vdd vss
+ figtox_dds_frontend
vsupply vdd 0 {vdd}
vground vss 0 0

* bit b of the word toggles every 2^b periods, with 0.1 ns edges centred on the period's start
vw0 w0 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
vw1 w1 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
vw2 w2 0 pulse(0 {vdd} 19.95n 0.1n 0.1n 19.9n 40n)
vw3 w3 0 pulse(0 {vdd} 39.95n 0.1n 0.1n 39.9n 80n)
vw4 w4 0 pulse(0 {vdd} 79.95n 0.1n 0.1n 79.9n 160n)
vw5 w5 0 pulse(0 {vdd} 159.95n 0.1n 0.1n 159.9n 320n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=6
tran 10p 320n 0 100p
* sampled late in each period by python -m figtox.decoder, run after the deck
wrdata decoder.txt v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sync)
.endc
.end
