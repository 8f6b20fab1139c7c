// a two-cell netlist in the stock flow's form (escaped names, an unconnected output)
module small (A,
    B,
    Y);
 input A;
 input B;
 output Y;

 wire \n$1 ;
 sky130_fd_sc_hd__nand2_1 \g$nand  (.A(A),
    .B(1'b0),
    .Y(\n$1 ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\n$1 ),
    .Y(Y));
 sky130_fd_sc_hd__clkbuf_1 load0 (.A(Y));
endmodule
