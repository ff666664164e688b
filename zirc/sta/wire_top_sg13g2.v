// wire is a Verilog keyword, so the net is an escaped identifier; OpenSTA names it wire
module wire_top (in, out);
  input in;
  output out;
  wire \wire ;

  sg13g2_buf_4 u_drv (.A(in), .X(\wire ));
  sg13g2_inv_2 u_load (.A(\wire ), .Y(out));
endmodule
