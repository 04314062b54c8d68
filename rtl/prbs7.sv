// PRBS7 byte generator, x^7 + x^6 + 1, earliest bit in bit 0.
`timescale 1ps/1ps
module prbs7 #(
  parameter logic [6:0] SEED = 7'h7F  // any non-zero value
) (
  input  logic       ck125,
  input  logic       rst_n,
  input  logic       advance,
  output logic [7:0] prbs_byte
);

  logic [6:0] history;  // last seven bits, [6] the latest
  logic [6:0] history_next;

  // Returns the next seven bits of history above the next eight PRBS bits.
  function automatic logic [14:0] step_byte(input logic [6:0] start);
    logic [6:0] bits;
    logic [7:0] out;
    bits = start;
    for (int i = 0; i < 8; i++) begin
      out[i] = bits[1] ^ bits[0];
      bits   = {out[i], bits[6:1]};
    end
    step_byte = {bits, out};
  endfunction

  assign {history_next, prbs_byte} = step_byte(history);

  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n)
      history <= SEED;
    else if (advance)
      history <= history_next;
  end

endmodule
