module shrydo_cal (clk,
    ready,
    refclk,
    rst,
    soft_start,
    trim);
 input clk;
 output ready;
 input refclk;
 input rst;
 output soft_start;
 output [4:0] trim;

 wire _001_;
 wire tie_lo;
 wire \reset_pipe[0] ;

 sky130_fd_sc_hd__conb_1 tie (.HI(),
    .LO(tie_lo));
 sky130_fd_sc_hd__dfrtp_1 \reset_pipe[0]$_DFF_PP1_  (.D(tie_lo),
    .Q(\reset_pipe[0] ),
    .RESET_B(_001_),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _002_ (.A(rst),
    .Y(_001_));
 sky130_fd_sc_hd__inv_1 _003_ (.A(\reset_pipe[0] ),
    .Y(net7));
 sky130_fd_sc_hd__dfrtp_1 _004_ (.D(1'b1),
    .Q(trim[4]),
    .RESET_B(_001_),
    .CLK(refclk));
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();
 assign ready = net7;
endmodule
