// written by python -m figtox.chip.verilog; do not edit
module figtox_testchip (CLK, RESET_B, FCW, SCLK, CAPTURE, ECLK, SDI, SOUT, EN, OUT, D, Q, IREF, IOUT, IOUTB, VDD, VSS, IOVDD, IOVSS);
  input CLK;
  input RESET_B;
  input [5:0] FCW;
  input SCLK;
  input CAPTURE;
  input ECLK;
  input SDI;
  input EN;
  input D;
  output SOUT;
  output OUT;
  output Q;
  inout IREF;
  inout IOUT;
  inout IOUTB;
  inout VDD;
  inout VSS;
  inout IOVDD;
  inout IOVSS;

  wire clock;
  wire clear_b;
  wire [5:0] frequency_word;
  wire capture_clock;
  wire capture_load;
  wire enable_clock;
  wire enable_data;
  wire ring_enable;
  wire chain_data;
  wire [14:0] sa;
  wire [14:0] sb;
  wire sync;
  wire [14:0] enable;

  // inputs, each through the pad's secondary protection
  sg13g2_IOPadAnalog pad_clk (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(CLK), .padres(clock));
  sg13g2_IOPadAnalog pad_reset_b (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(RESET_B), .padres(clear_b));
  sg13g2_IOPadAnalog pad_fcw5 (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(FCW[5]), .padres(frequency_word[5]));
  sg13g2_IOPadAnalog pad_fcw4 (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(FCW[4]), .padres(frequency_word[4]));
  sg13g2_IOPadAnalog pad_fcw3 (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(FCW[3]), .padres(frequency_word[3]));
  sg13g2_IOPadAnalog pad_fcw2 (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(FCW[2]), .padres(frequency_word[2]));
  sg13g2_IOPadAnalog pad_fcw1 (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(FCW[1]), .padres(frequency_word[1]));
  sg13g2_IOPadAnalog pad_fcw0 (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(FCW[0]), .padres(frequency_word[0]));
  sg13g2_IOPadAnalog pad_sclk (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(SCLK), .padres(capture_clock));
  sg13g2_IOPadAnalog pad_capture (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(CAPTURE), .padres(capture_load));
  sg13g2_IOPadAnalog pad_eclk (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(ECLK), .padres(enable_clock));
  sg13g2_IOPadAnalog pad_sdi (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(SDI), .padres(enable_data));
  sg13g2_IOPadAnalog pad_en (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(EN), .padres(ring_enable));
  sg13g2_IOPadAnalog pad_d (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(D), .padres(chain_data));

  // outputs, driven on the pad pin
  sg13g2_IOPadAnalog pad_sout (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(SOUT), .padres());
  sg13g2_IOPadAnalog pad_out (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(OUT), .padres());
  sg13g2_IOPadAnalog pad_q (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(Q), .padres());

  // array pins on the pad pin, because the 587 ohm of padres would drop about 0.7 V at full scale
  sg13g2_IOPadAnalog pad_iref (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(IREF), .padres());
  sg13g2_IOPadAnalog pad_iout (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(IOUT), .padres());
  sg13g2_IOPadAnalog pad_ioutb (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS), .pad(IOUTB), .padres());

  // supplies, the whole ring at 3.3 V
  sg13g2_IOPadVdd pad_vdd (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS));
  sg13g2_IOPadVss pad_vss (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS));
  sg13g2_IOPadIOVdd pad_iovdd (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS));
  sg13g2_IOPadIOVss pad_iovss (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS));

  // structures
  figtox_dds_frontend frontend (
    .CLK(clock),
    .RESET_B(clear_b),
    .FCW({frequency_word[5], frequency_word[4], frequency_word[3], frequency_word[2], frequency_word[1], frequency_word[0]}),
    .SYNC(sync),
    .SA({sa[14], sa[13], sa[12], sa[11], sa[10], sa[9], sa[8], sa[7], sa[6], sa[5], sa[4], sa[3], sa[2], sa[1], sa[0]}),
    .SB({sb[14], sb[13], sb[12], sb[11], sb[10], sb[9], sb[8], sb[7], sb[6], sb[5], sb[4], sb[3], sb[2], sb[1], sb[0]}),
    .VDD(VDD),
    .VSS(VSS)
  );
  figtox_ringosc ringosc (
    .EN(ring_enable),
    .RESET_B(clear_b),
    .OUT(OUT),
    .VDD(VDD),
    .VSS(VSS)
  );
  figtox_shiftreg chain (
    .CLK(clock),
    .D(chain_data),
    .RESET_B(clear_b),
    .Q(Q),
    .VDD(VDD),
    .VSS(VSS)
  );
  figtox_capture capture (
    .SCLK(capture_clock),
    .CAPTURE(capture_load),
    .RESET_B(clear_b),
    .D({sync, sb[14], sb[13], sb[12], sb[11], sb[10], sb[9], sb[8], sb[7], sb[6], sb[5], sb[4], sb[3], sb[2], sb[1], sb[0], sa[14], sa[13], sa[12], sa[11], sa[10], sa[9], sa[8], sa[7], sa[6], sa[5], sa[4], sa[3], sa[2], sa[1], sa[0]}),
    .SOUT(SOUT),
    .VDD(VDD),
    .VSS(VSS)
  );
  figtox_enables enables (
    .ECLK(enable_clock),
    .SDI(enable_data),
    .RESET_B(clear_b),
    .EN({enable[14], enable[13], enable[12], enable[11], enable[10], enable[9], enable[8], enable[7], enable[6], enable[5], enable[4], enable[3], enable[2], enable[1], enable[0]}),
    .VDD(VDD),
    .VSS(VSS)
  );
  figtox_dac_array array (
    .EN({enable[14], enable[13], enable[12], enable[11], enable[10], enable[9], enable[8], enable[7], enable[6], enable[5], enable[4], enable[3], enable[2], enable[1], enable[0]}),
    .IOUT(IOUT),
    .IOUTB(IOUTB),
    .IREF(IREF),
    .VDD(VDD),
    .VSS(VSS)
  );
endmodule
