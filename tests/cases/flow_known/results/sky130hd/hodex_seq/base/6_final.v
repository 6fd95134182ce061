module hodex_seq (clk,
    pd,
    cmp,
    trk);
 input clk;
 input pd;
 input cmp;
 output trk;

 wire _0_;
 wire _d0_;
 wire _d1_;
 wire _d2_;
 wire _d3_;
 wire _d4_;
 wire _d5_;
 wire _d6_;
 wire _d7_;
 wire _d8_;
 wire _d9_;
 wire _d10_;

 sky130_fd_sc_hd__inv_1 _1_ (.A(pd),
    .Y(_0_));
 sky130_fd_sc_hd__dfstp_1 _2_ (.CLK(clk),
    .D(cmp),
    .SET_B(_0_),
    .Q(trk));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[0].u_delay  (.A(_d0_),
    .X(_d1_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[1].u_delay  (.A(_d1_),
    .X(_d2_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[2].u_delay  (.A(_d2_),
    .X(_d3_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[3].u_delay  (.A(_d3_),
    .X(_d4_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[4].u_delay  (.A(_d4_),
    .X(_d5_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[5].u_delay  (.A(_d5_),
    .X(_d6_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[6].u_delay  (.A(_d6_),
    .X(_d7_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[7].u_delay  (.A(_d7_),
    .X(_d8_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[8].u_delay  (.A(_d8_),
    .X(_d9_));
 sky130_fd_sc_hd__dlygate4sd3_1 \g_clear_delay[9].u_delay  (.A(_d9_),
    .X(_d10_));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_1 ();
endmodule
