module sar_logic (clk, code);
 input clk;
 output [3:3] code;

 wire _004_;
 wire net6;
 wire clknet_0_clk;

 sky130_fd_sc_hd__dfrtp_1 \code[3]$_DFFE_PN0P_  (.D(_004_),
    .Q(net6),
    .RESET_B(net30),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__a21o_1 _110_ (.A1(_041_),
    .A2(net6),
    .B1(_042_),
    .X(_004_));
 sky130_fd_sc_hd__clkbuf_4 clkload0 (.A(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_2 clkload1 (.A(clknet_0_clk));
endmodule
