// the design of the mapping bench: one output for each cell of the project's Liberty
// The three-state output is a bufif0 primitive, since Yosys warns on a continuous assignment of 1'bz.
module mapping_top (a, b, c, d, en_n, buf_out, tri_out, nand_out);
  input a, b, c, d, en_n;
  output buf_out, tri_out, nand_out;

  // a buffer, which Yosys keeps as a wire until insbuf places the buffer cell
  buf (buf_out, a);
  // a three-state output, driven while en_n is low
  bufif0 (tri_out, d, en_n);
  // a three-input NAND
  nand (nand_out, a, b, c);
endmodule
