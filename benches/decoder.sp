* decoder: the DDS front end clocked 64 times at 200 MHz after reset, its phase visiting each of the 64 words once
* written by python -m figtox.decoder.deck, with the schedule of figtox/decoder/model.py; do not edit
xdut clk reset_b fcw5 fcw4 fcw3 fcw2 fcw1 fcw0 sync sa14 sa13 sa12 sa11 sa10 sa9
+ sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6
+ sb5 sb4 sb3 sb2 sb1 sb0 vdd vss figtox_dds_frontend
vsupply vdd 0 {vdd}
vground vss 0 0

* reset released 2 ns before the first rising edge
vreset reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd})

* rising edges at 5 ns and every 5 ns after, each 0.1 ns long
vclk clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)

* each clock's FCW from 1 ns after the edge before it, so that the adder has settled before the edge that adds it
* the codes, clock 1 first, add up to a multiple of 64 and bring the phase back to 0
* 3 12 22 37 53 37 34 40 12 40 37 37 1 36 43 29 44 34 63 45 43 26 61 56 46 19 41 21 45 29 51 44 39
* 19 14 11 35 61 53 12 39 19 33 29 63 63 17 43 63 49 43 28 5 28 1 13 1 18 30 63 45 26 50 22
vfcw0 fcw0 0 pwl(0 {vdd} 5.95n {vdd} 6.05n 0 15.95n 0 16.05n {vdd} 30.95n {vdd} 31.05n 0 50.95n 0
+ 51.05n {vdd} 65.95n {vdd} 66.05n 0 70.95n 0 71.05n {vdd} 80.95n {vdd} 81.05n 0 90.95n 0
+ 91.05n {vdd} 105.95n {vdd} 106.05n 0 110.95n 0 111.05n {vdd} 115.95n {vdd} 116.05n 0 125.95n 0
+ 126.05n {vdd} 155.95n {vdd} 156.05n 0 160.95n 0 161.05n {vdd} 170.95n {vdd} 171.05n 0 175.95n 0
+ 176.05n {vdd} 195.95n {vdd} 196.05n 0 200.95n 0 201.05n {vdd} 255.95n {vdd} 256.05n 0 260.95n 0
+ 261.05n {vdd} 265.95n {vdd} 266.05n 0 270.95n 0 271.05n {vdd} 285.95n {vdd} 286.05n 0 295.95n 0
+ 296.05n {vdd} 305.95n {vdd} 306.05n 0)
vfcw1 fcw1 0 pwl(0 {vdd} 5.95n {vdd} 6.05n 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0 30.95n 0
+ 31.05n {vdd} 35.95n {vdd} 36.05n 0 70.95n 0 71.05n {vdd} 75.95n {vdd} 76.05n 0 85.95n 0
+ 86.05n {vdd} 95.95n {vdd} 96.05n 0 100.95n 0 101.05n {vdd} 110.95n {vdd} 111.05n 0 120.95n 0
+ 121.05n {vdd} 130.95n {vdd} 131.05n 0 150.95n 0 151.05n {vdd} 155.95n {vdd} 156.05n 0 160.95n 0
+ 161.05n {vdd} 185.95n {vdd} 186.05n 0 200.95n 0 201.05n {vdd} 210.95n {vdd} 211.05n 0 220.95n 0
+ 221.05n {vdd} 230.95n {vdd} 231.05n 0 235.95n 0 236.05n {vdd} 245.95n {vdd} 246.05n 0 250.95n 0
+ 251.05n {vdd} 255.95n {vdd} 256.05n 0 285.95n 0 286.05n {vdd} 300.95n {vdd} 301.05n 0 305.95n 0
+ 306.05n {vdd})
vfcw2 fcw2 0 pwl(0 0 5.95n 0 6.05n {vdd} 30.95n {vdd} 31.05n 0 40.95n 0 41.05n {vdd} 45.95n {vdd}
+ 46.05n 0 50.95n 0 51.05n {vdd} 60.95n {vdd} 61.05n 0 65.95n 0 66.05n {vdd} 70.95n {vdd} 71.05n 0
+ 75.95n 0 76.05n {vdd} 85.95n {vdd} 86.05n 0 90.95n 0 91.05n {vdd} 100.95n {vdd} 101.05n 0
+ 110.95n 0 111.05n {vdd} 115.95n {vdd} 116.05n 0 120.95n 0 121.05n {vdd} 125.95n {vdd} 126.05n 0
+ 135.95n 0 136.05n {vdd} 150.95n {vdd} 151.05n 0 155.95n 0 156.05n {vdd} 165.95n {vdd} 166.05n 0
+ 170.95n 0 171.05n {vdd} 175.95n {vdd} 176.05n 0 185.95n 0 186.05n {vdd} 205.95n {vdd} 206.05n 0
+ 215.95n 0 216.05n {vdd} 230.95n {vdd} 231.05n 0 240.95n 0 241.05n {vdd} 245.95n {vdd} 246.05n 0
+ 255.95n 0 256.05n {vdd} 270.95n {vdd} 271.05n 0 275.95n 0 276.05n {vdd} 280.95n {vdd} 281.05n 0
+ 290.95n 0 291.05n {vdd} 305.95n {vdd} 306.05n 0 315.95n 0 316.05n {vdd})
vfcw3 fcw3 0 pwl(0 0 5.95n 0 6.05n {vdd} 10.95n {vdd} 11.05n 0 35.95n 0 36.05n {vdd} 50.95n {vdd}
+ 51.05n 0 70.95n 0 71.05n {vdd} 85.95n {vdd} 86.05n 0 90.95n 0 91.05n {vdd} 125.95n {vdd} 126.05n 0
+ 130.95n 0 131.05n {vdd} 135.95n {vdd} 136.05n 0 140.95n 0 141.05n {vdd} 150.95n {vdd} 151.05n 0
+ 155.95n 0 156.05n {vdd} 160.95n {vdd} 161.05n 0 170.95n 0 171.05n {vdd} 180.95n {vdd} 181.05n 0
+ 185.95n 0 186.05n {vdd} 190.95n {vdd} 191.05n 0 195.95n 0 196.05n {vdd} 200.95n {vdd} 201.05n 0
+ 215.95n 0 216.05n {vdd} 230.95n {vdd} 231.05n 0 235.95n 0 236.05n {vdd} 245.95n {vdd} 246.05n 0
+ 250.95n 0 251.05n {vdd} 260.95n {vdd} 261.05n 0 265.95n 0 266.05n {vdd} 270.95n {vdd} 271.05n 0
+ 275.95n 0 276.05n {vdd} 280.95n {vdd} 281.05n 0 290.95n 0 291.05n {vdd} 310.95n {vdd} 311.05n 0)
vfcw4 fcw4 0 pwl(0 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0 20.95n 0 21.05n {vdd} 25.95n {vdd}
+ 26.05n 0 75.95n 0 76.05n {vdd} 80.95n {vdd} 81.05n 0 90.95n 0 91.05n {vdd} 95.95n {vdd} 96.05n 0
+ 105.95n 0 106.05n {vdd} 120.95n {vdd} 121.05n 0 125.95n 0 126.05n {vdd} 130.95n {vdd} 131.05n 0
+ 135.95n 0 136.05n {vdd} 140.95n {vdd} 141.05n 0 145.95n 0 146.05n {vdd} 155.95n {vdd} 156.05n 0
+ 165.95n 0 166.05n {vdd} 170.95n {vdd} 171.05n 0 185.95n 0 186.05n {vdd} 195.95n {vdd} 196.05n 0
+ 205.95n 0 206.05n {vdd} 210.95n {vdd} 211.05n 0 215.95n 0 216.05n {vdd} 235.95n {vdd} 236.05n 0
+ 240.95n 0 241.05n {vdd} 250.95n {vdd} 251.05n 0 255.95n 0 256.05n {vdd} 260.95n {vdd} 261.05n 0
+ 265.95n 0 266.05n {vdd} 270.95n {vdd} 271.05n 0 285.95n 0 286.05n {vdd} 300.95n {vdd} 301.05n 0
+ 305.95n 0 306.05n {vdd})
vfcw5 fcw5 0 pwl(0 0 15.95n 0 16.05n {vdd} 40.95n {vdd} 41.05n 0 45.95n 0 46.05n {vdd} 60.95n {vdd}
+ 61.05n 0 65.95n 0 66.05n {vdd} 75.95n {vdd} 76.05n 0 80.95n 0 81.05n {vdd} 105.95n {vdd} 106.05n 0
+ 110.95n 0 111.05n {vdd} 125.95n {vdd} 126.05n 0 130.95n 0 131.05n {vdd} 135.95n {vdd} 136.05n 0
+ 140.95n 0 141.05n {vdd} 145.95n {vdd} 146.05n 0 150.95n 0 151.05n {vdd} 165.95n {vdd} 166.05n 0
+ 180.95n 0 181.05n {vdd} 195.95n {vdd} 196.05n 0 200.95n 0 201.05n {vdd} 205.95n {vdd} 206.05n 0
+ 210.95n 0 211.05n {vdd} 215.95n {vdd} 216.05n 0 220.95n 0 221.05n {vdd} 230.95n {vdd} 231.05n 0
+ 235.95n 0 236.05n {vdd} 255.95n {vdd} 256.05n 0 295.95n 0 296.05n {vdd} 305.95n {vdd} 306.05n 0
+ 310.95n 0 311.05n {vdd} 315.95n {vdd} 316.05n 0)

* trapezoidal steps stall at the fast corner with "timestep too small", so the deck integrates by
* Gear's method; KLU is the faster solver here
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=6
tran 10p 325n 0 100p
* sampled 0.5 ns before each rising edge by python -m figtox.decoder.model, run after the deck
wrdata decoder.txt v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sync)
.endc
.end
