module small(CLK, RST_N, \bus[1] , Q);
  input CLK;
  input RST_N;
  input \bus[1] ;
  output Q;
  wire [1:0] mid;
  wire tie;
  sky130_fd_sc_hd__nand2_1 u_nand (
    .Y(mid[0]),
    .C(tie),
    .A(\bus[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 u_flop (
    .Q(Q),
    .RESET_B(RST_N),
    .D(mid[0]),
    .CLK(CLK)
  );
  sky130_fd_sc_hd__conb_1 u_tie (
    .HI(tie)
  );
endmodule
