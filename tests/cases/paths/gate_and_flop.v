// One clock gate driving one flop, already mapped, for the hand check of the paths bench.
module gate_and_flop (clock, enable, data, out);
  input clock, enable, data;
  output out;
  wire gated;

  ICGx2_ASAP7_75t_R gate (
    .CLK(clock),
    .ENA(enable),
    .GCLK(gated),
    .SE(1'h0)
  );
  DFFHQNx2_ASAP7_75t_R flop (
    .CLK(gated),
    .D(data),
    .QN(out)
  );
endmodule
