// A four-bit shift register behind a clock gate, each stage storing the complement of the one before, so that flops with only a QN output need no inverter.
module gated_shift (clock, enable, data, out);
  input clock, enable, data;
  output out;
  reg [3:0] stage;

  always @(posedge clock)
    if (enable)
      stage <= {~stage[2:0], data};

  assign out = ~stage[3];
endmodule
