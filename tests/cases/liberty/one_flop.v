module one_flop (clock, data, out);
  input clock, data;
  output out;

  DFFHQNx2_ASAP7_75t_R flop (.CLK(clock), .D(data), .QN(out));
endmodule
