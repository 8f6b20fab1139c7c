// a two-cell netlist in the stock flow's form (escaped names, an unconnected output)
module small (A,
    B,
    Y);
 input A;
 input B;
 output Y;

 wire \n$1 ;
 sky130_fd_sc_hd__nand2_1 \g$nand  (.A(A),
    .B(B),
    .Y(\n$1 ));
