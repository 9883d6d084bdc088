// Flow timing test netlists

// code[5] is two buffers behind its register and every other DAC port one
module toy_late_high (clk, cmp_out, code, swap);
  input clk, cmp_out;
  output [5:0] code;
  output swap;
  wire d, q, r, q5;
  toy_buf in_buf (.A(cmp_out), .X(d));
  toy_dff first (.CLK(clk), .D(d), .Q(q));
  toy_dff second (.CLK(clk), .D(q), .Q(r));
  toy_buf b0 (.A(r), .X(code[0]));
  toy_buf b1 (.A(r), .X(code[1]));
  toy_buf b2 (.A(r), .X(code[2]));
  toy_buf b3 (.A(r), .X(code[3]));
  toy_buf b4 (.A(r), .X(code[4]));
  toy_buf b5a (.A(r), .X(q5));
  toy_buf b5b (.A(q5), .X(code[5]));
  toy_buf bs (.A(r), .X(swap));
endmodule

// The same with the long path on code[0]
module toy_late_low (clk, cmp_out, code, swap);
  input clk, cmp_out;
  output [5:0] code;
  output swap;
  wire d, q, r, q0;
  toy_buf in_buf (.A(cmp_out), .X(d));
  toy_dff first (.CLK(clk), .D(d), .Q(q));
  toy_dff second (.CLK(clk), .D(q), .Q(r));
  toy_buf b0a (.A(r), .X(q0));
  toy_buf b0b (.A(q0), .X(code[0]));
  toy_buf b1 (.A(r), .X(code[1]));
  toy_buf b2 (.A(r), .X(code[2]));
  toy_buf b3 (.A(r), .X(code[3]));
  toy_buf b4 (.A(r), .X(code[4]));
  toy_buf b5 (.A(r), .X(code[5]));
  toy_buf bs (.A(r), .X(swap));
endmodule

// swap is missing
module toy_no_swap (clk, cmp_out, code);
  input clk, cmp_out;
  output [5:0] code;
  wire d, q;
  toy_buf in_buf (.A(cmp_out), .X(d));
  toy_dff first (.CLK(clk), .D(d), .Q(q));
  toy_buf b0 (.A(q), .X(code[0]));
  toy_buf b1 (.A(q), .X(code[1]));
  toy_buf b2 (.A(q), .X(code[2]));
  toy_buf b3 (.A(q), .X(code[3]));
  toy_buf b4 (.A(q), .X(code[4]));
  toy_buf b5 (.A(q), .X(code[5]));
endmodule
