// Byte to nibble serialiser, low nibble first, LSB earliest.
`timescale 1ps/1ps
module serializer_8to4 (
  input  logic       ck125,
  input  logic       ck250,
  input  logic       rst_n,
  input  logic [7:0] byte_in,
  output logic [3:0] nibble
);

  logic [3:0] high_nibble;

  // The nibble select is the ck125 level seen at the ck250 falling edge. It is
  // high 2 ns after the byte launch and low 4 ns later, so the low nibble goes
  // first whichever ck250 edge releases reset.
  always_ff @(negedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      nibble      <= 4'h0;
      high_nibble <= 4'h0;
    end else if (ck125) begin
      nibble      <= byte_in[3:0];
      high_nibble <= byte_in[7:4];
    end else begin
      nibble      <= high_nibble;
    end
  end

endmodule
