// written by OpenROAD's write_verilog -include_pwr_gnd at the end of block/flow.tcl, run by make block on the DDS front end (block/dds_frontend)
module figtox_dds_frontend (CLK,
    RESET_B,
    SYNC,
    FCW,
    SA,
    SB,
    VDD,
    VSS);
 input CLK;
 input RESET_B;
 output SYNC;
 input [5:0] FCW;
 output [14:0] SA;
 output [14:0] SB;
 inout VDD;
 inout VSS;

 wire high;
 wire low;
 wire low01_zero;
 wire low23_zero;
 wire low_nonzero;
 wire sign;
 wire sync_high;
 wire clknet_0_CLK;
 wire clknet_1_0__leaf_CLK;
 wire clknet_1_1__leaf_CLK;
 wire [5:0] CARRY;
 wire [3:0] COLUMN;
 wire [4:0] GENERATE_B;
 wire [3:0] K;
 wire [4:0] PASS_B;
 wire [5:0] PROPAGATE;
 wire [3:0] ROW;
 wire [5:0] SUM;
 wire [5:0] W;

 figtox_fill_2 FILLER_0_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_101 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_103 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_105 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_107 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_109 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_111 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_113 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_115 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_117 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_119 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_12 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_121 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_123 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_125 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_127 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_129 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_131 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_0_133 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_14 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_16 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_18 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_20 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_22 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_24 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_26 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_28 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_30 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_32 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_34 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_0_36 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_52 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_54 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_56 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_58 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_60 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_62 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_64 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_66 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_73 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_0_75 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_91 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_93 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_95 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_97 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_0_99 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_127 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_129 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_131 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_1_133 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_1_24 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_74 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_1_76 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_1_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_104 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_106 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_108 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_110 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_112 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_114 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_116 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_118 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_120 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_122 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_124 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_126 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_128 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_130 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_132 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_55 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_57 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_59 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_61 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_63 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_65 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_67 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_69 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_71 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_73 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_75 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_82 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_2_89 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_3_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_119 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_121 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_123 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_125 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_127 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_129 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_131 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_3_133 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_21 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_23 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_25 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_27 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_29 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_31 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_43 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_45 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_47 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_49 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_51 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_53 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_55 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_3_57 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_73 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_75 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_3_82 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_3_84 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_106 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_108 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_110 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_130 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_132 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_4_26 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_4_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_100 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_102 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_104 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_106 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_108 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_110 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_130 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_132 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_17 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_19 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_21 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_5_23 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_53 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_73 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_5_75 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_94 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_96 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_5_98 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_6_110 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_129 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_131 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_6_133 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_28 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_30 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_32 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_34 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_36 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_38 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_40 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_42 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_44 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_46 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_6_48 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_59 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_61 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_63 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_65 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_67 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_69 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_71 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_73 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_75 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_77 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_79 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_81 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_83 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_85 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_87 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_6_89 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_6_91 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_101 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_103 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_105 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_107 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_109 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_111 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_7_113 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_12 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_132 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_14 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_16 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_18 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_20 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_22 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_24 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_26 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_28 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_30 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_32 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_34 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_36 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_38 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_40 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_42 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_44 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_46 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_7_48 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_85 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_87 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_89 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_91 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_93 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_95 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_97 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_7_99 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_12 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_132 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_14 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_16 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_18 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_20 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_22 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_24 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_26 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_28 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_30 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_32 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_34 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_36 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_8_38 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_8_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_101 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_103 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_105 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_107 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_109 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_111 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_113 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_115 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_117 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_12 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_125 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_127 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_129 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_131 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_9_133 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_14 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_16 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_18 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_20 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_22 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_24 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_26 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_28 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_30 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_32 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_34 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_36 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_38 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_40 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_42 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_44 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_1 FILLER_9_46 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_65 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_67 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_69 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_71 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_73 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_75 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_77 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_79 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 FILLER_9_99 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_0_Left_10 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_0_Right_0 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_1_Left_11 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_1_Right_1 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_2_Left_12 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_2_Right_2 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_3_Left_13 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_3_Right_3 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_4_Left_14 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_4_Right_4 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_5_Left_15 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_5_Right_5 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_6_Left_16 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_6_Right_6 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_7_Left_17 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_7_Right_7 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_8_Left_18 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_8_Right_8 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_9_Left_19 (.VDD(VDD),
    .VSS(VSS));
 figtox_fill_2 PHY_EDGE_ROW_9_Right_9 (.VDD(VDD),
    .VSS(VSS));
 figtox_inv_1 carry1 (.A(GENERATE_B[0]),
    .Y(CARRY[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 carry2 (.A(GENERATE_B[1]),
    .B(PASS_B[1]),
    .Y(CARRY[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 carry3 (.A(GENERATE_B[2]),
    .B(PASS_B[2]),
    .Y(CARRY[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 carry4 (.A(GENERATE_B[3]),
    .B(PASS_B[3]),
    .Y(CARRY[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 carry5 (.A(GENERATE_B[4]),
    .B(PASS_B[4]),
    .Y(CARRY[5]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_inv_1 cell0_pair_a (.A(sign),
    .Y(SA[0]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_inv_1 cell0_pair_b (.A(sign),
    .Y(SB[0]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_buf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK),
    .VDD(VDD),
    .VSS(VSS));
 figtox_buf_4 clkbuf_1_0__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_0__leaf_CLK),
    .VDD(VDD),
    .VSS(VSS));
 figtox_buf_4 clkbuf_1_1__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_1__leaf_CLK),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 complement0 (.A(W[0]),
    .B(W[4]),
    .X(K[0]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 complement1 (.A(W[1]),
    .B(W[4]),
    .X(K[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 complement2 (.A(W[2]),
    .B(W[4]),
    .X(K[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 complement3 (.A(W[3]),
    .B(W[4]),
    .X(K[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_tie_1 constants (.HI(high),
    .LO(low),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control1 (.M(sign),
    .N(ROW[1]),
    .R(high),
    .C(COLUMN[1]),
    .SA(SA[1]),
    .SB(SB[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control10 (.M(sign),
    .N(ROW[3]),
    .R(ROW[2]),
    .C(COLUMN[2]),
    .SA(SA[10]),
    .SB(SB[10]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control11 (.M(sign),
    .N(ROW[3]),
    .R(ROW[2]),
    .C(COLUMN[3]),
    .SA(SA[11]),
    .SB(SB[11]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control12 (.M(sign),
    .N(low),
    .R(ROW[3]),
    .C(high),
    .SA(SA[12]),
    .SB(SB[12]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control13 (.M(sign),
    .N(low),
    .R(ROW[3]),
    .C(COLUMN[1]),
    .SA(SA[13]),
    .SB(SB[13]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control14 (.M(sign),
    .N(low),
    .R(ROW[3]),
    .C(COLUMN[2]),
    .SA(SA[14]),
    .SB(SB[14]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control2 (.M(sign),
    .N(ROW[1]),
    .R(high),
    .C(COLUMN[2]),
    .SA(SA[2]),
    .SB(SB[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control3 (.M(sign),
    .N(ROW[1]),
    .R(high),
    .C(COLUMN[3]),
    .SA(SA[3]),
    .SB(SB[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control4 (.M(sign),
    .N(ROW[2]),
    .R(ROW[1]),
    .C(high),
    .SA(SA[4]),
    .SB(SB[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control5 (.M(sign),
    .N(ROW[2]),
    .R(ROW[1]),
    .C(COLUMN[1]),
    .SA(SA[5]),
    .SB(SB[5]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control6 (.M(sign),
    .N(ROW[2]),
    .R(ROW[1]),
    .C(COLUMN[2]),
    .SA(SA[6]),
    .SB(SB[6]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control7 (.M(sign),
    .N(ROW[2]),
    .R(ROW[1]),
    .C(COLUMN[3]),
    .SA(SA[7]),
    .SB(SB[7]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control8 (.M(sign),
    .N(ROW[3]),
    .R(ROW[2]),
    .C(high),
    .SA(SA[8]),
    .SB(SB[8]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_cellctl_1 control9 (.M(sign),
    .N(ROW[3]),
    .R(ROW[2]),
    .C(COLUMN[1]),
    .SA(SA[9]),
    .SB(SB[9]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 generate0 (.A(W[0]),
    .B(FCW[0]),
    .Y(GENERATE_B[0]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 generate1 (.A(W[1]),
    .B(FCW[1]),
    .Y(GENERATE_B[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 generate2 (.A(W[2]),
    .B(FCW[2]),
    .Y(GENERATE_B[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 generate3 (.A(W[3]),
    .B(FCW[3]),
    .Y(GENERATE_B[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 generate4 (.A(W[4]),
    .B(FCW[4]),
    .Y(GENERATE_B[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 pass1 (.A(PROPAGATE[1]),
    .B(CARRY[1]),
    .Y(PASS_B[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 pass2 (.A(PROPAGATE[2]),
    .B(CARRY[2]),
    .Y(PASS_B[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 pass3 (.A(PROPAGATE[3]),
    .B(CARRY[3]),
    .Y(PASS_B[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 pass4 (.A(PROPAGATE[4]),
    .B(CARRY[4]),
    .Y(PASS_B[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_dff_1 phase0 (.D(SUM[0]),
    .CLK(clknet_1_1__leaf_CLK),
    .RESET_B(RESET_B),
    .Q(W[0]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_dff_1 phase1 (.D(SUM[1]),
    .CLK(clknet_1_1__leaf_CLK),
    .RESET_B(RESET_B),
    .Q(W[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_dff_1 phase2 (.D(SUM[2]),
    .CLK(clknet_1_1__leaf_CLK),
    .RESET_B(RESET_B),
    .Q(W[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_dff_1 phase3 (.D(SUM[3]),
    .CLK(clknet_1_0__leaf_CLK),
    .RESET_B(RESET_B),
    .Q(W[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_dff_1 phase4 (.D(SUM[4]),
    .CLK(clknet_1_0__leaf_CLK),
    .RESET_B(RESET_B),
    .Q(W[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_dff_1 phase5 (.D(SUM[5]),
    .CLK(clknet_1_0__leaf_CLK),
    .RESET_B(RESET_B),
    .Q(W[5]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 propagate1 (.A(W[1]),
    .B(FCW[1]),
    .X(PROPAGATE[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 propagate2 (.A(W[2]),
    .B(FCW[2]),
    .X(PROPAGATE[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 propagate3 (.A(W[3]),
    .B(FCW[3]),
    .X(PROPAGATE[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 propagate4 (.A(W[4]),
    .B(FCW[4]),
    .X(PROPAGATE[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 propagate5 (.A(W[5]),
    .B(FCW[5]),
    .X(PROPAGATE[5]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_buf_4 sign_buffer (.A(W[5]),
    .X(sign),
    .VDD(VDD),
    .VSS(VSS));
 figtox_therm2_1 slice_column (.A1(K[1]),
    .A2(K[0]),
    .R1(COLUMN[1]),
    .R2(COLUMN[2]),
    .R3(COLUMN[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_therm2_1 slice_row (.A1(K[3]),
    .A2(K[2]),
    .R1(ROW[1]),
    .R2(ROW[2]),
    .R3(ROW[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 sum0 (.A(W[0]),
    .B(FCW[0]),
    .X(SUM[0]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 sum1 (.A(PROPAGATE[1]),
    .B(CARRY[1]),
    .X(SUM[1]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 sum2 (.A(PROPAGATE[2]),
    .B(CARRY[2]),
    .X(SUM[2]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 sum3 (.A(PROPAGATE[3]),
    .B(CARRY[3]),
    .X(SUM[3]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 sum4 (.A(PROPAGATE[4]),
    .B(CARRY[4]),
    .X(SUM[4]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_xor2_1 sum5 (.A(PROPAGATE[5]),
    .B(CARRY[5]),
    .X(SUM[5]),
    .VDD(VDD),
    .VSS(VSS));
 figtox_buf_1 sync_buffer (.A(sync_high),
    .X(SYNC),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nand2_1 sync_nand_low (.A(low01_zero),
    .B(low23_zero),
    .Y(low_nonzero),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nor2_1 sync_nor (.A(low_nonzero),
    .B(W[4]),
    .Y(sync_high),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nor2_1 sync_nor01 (.A(W[0]),
    .B(W[1]),
    .Y(low01_zero),
    .VDD(VDD),
    .VSS(VSS));
 figtox_nor2_1 sync_nor23 (.A(W[2]),
    .B(W[3]),
    .Y(low23_zero),
    .VDD(VDD),
    .VSS(VSS));
endmodule
