module hodex_seq (clk,
    pd,
    cmp,
    trk);
 input clk;
 input pd;
 input cmp;
 output trk;

 wire _0_;

 sky130_fd_sc_hd__inv_1 _1_ (.A(pd),
    .Y(_0_));
 sky130_fd_sc_hd__dfstp_1 _2_ (.CLK(clk),
    .D(cmp),
    .SET_B(_0_),
    .Q(trk));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_1 ();
endmodule
