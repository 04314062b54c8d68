// PRBS7 byte checker, locks on a byte that follows from the seven bits before it and counts bit errors.
`timescale 1ps/1ps
module prbs7_check (
  input  logic        ck125,
  input  logic        rst_n,
  input  logic        check_en,
  input  logic [7:0]  data_byte,
  output logic        locked,
  output logic [15:0] bits_checked,
  output logic [15:0] error_count
);

  logic [6:0] history;  // received bits until lock, the reference after it, [6] the latest
  logic       follows;
  logic [7:0] predicted;
  logic       byte_checked;                // taken byte was checked
  logic [7:0] error_bits;                  // and its wrong bits
  logic [3:0] checked_sum, error_sum;      // their sums, a clock later

  // The seed is taken only once the stream confirms it: every bit of a received
  // byte must equal the XOR of the received bits seven and six before it, with a
  // one among the seven bits before the byte. Until then the received bits shift
  // through the history, so a dead lane, idle bytes or any bytes that are not
  // PRBS7 ahead of a burst are waited out, whatever the burst's phase. A random
  // byte passes the test one time in 256, and the seven zeros of an idle lane
  // never do. The confirming byte counts as checked, with no error.
  //
  // After lock the reference runs free and ignores the received bits, so a
  // flipped bit counts once and not three times as in a self-synchronising
  // checker. A predicted bit depends on at most two bits predicted before it.
  function automatic logic byte_follows(input logic [6:0] start, input logic [7:0] data);
    logic [14:0] received;  // in time order, the seed in [6:0]
    received     = {data, start};
    byte_follows = start != 7'd0;
    for (int i = 0; i < 8; i++)
      byte_follows = byte_follows && (received[i + 7] == (received[i] ^ received[i + 1]));
  endfunction

  function automatic logic [7:0] run_free(input logic [6:0] start);
    logic [14:0] reference;
    reference[6:0] = start;
    for (int i = 0; i < 8; i++)
      reference[i + 7] = reference[i] ^ reference[i + 1];
    run_free = reference[14:7];
  endfunction

  // The error bits of a byte are summed in a tree, not one after another.
  function automatic logic [3:0] ones(input logic [7:0] flags);
    logic [1:0] pair0, pair1, pair2, pair3;
    logic [2:0] low, high;
    pair0 = {1'b0, flags[0]} + {1'b0, flags[1]};
    pair1 = {1'b0, flags[2]} + {1'b0, flags[3]};
    pair2 = {1'b0, flags[4]} + {1'b0, flags[5]};
    pair3 = {1'b0, flags[6]} + {1'b0, flags[7]};
    low   = {1'b0, pair0} + {1'b0, pair1};
    high  = {1'b0, pair2} + {1'b0, pair3};
    ones  = {1'b0, low} + {1'b0, high};
  endfunction

  // A count that would pass 16'hFFFF holds there. Each upper nibble takes its
  // increment or not by the carry into it, so no carry ripples through all 16 bits.
  function automatic logic [15:0] add_held(input logic [15:0] count, input logic [3:0] more);
    logic [4:0]  low;
    logic [15:0] sum;
    logic        carry;
    low      = {1'b0, count[3:0]} + {1'b0, more};
    sum      = {count[15:4], low[3:0]};
    carry    = low[4];
    for (int k = 1; k < 4; k++) begin
      if (carry)
        sum[4 * k +: 4] = count[4 * k +: 4] + 4'd1;
      carry = carry && (count[4 * k +: 4] == 4'hF);
    end
    add_held = carry ? 16'hFFFF : sum;
  endfunction

  assign follows = byte_follows(history, data_byte);
  assign predicted = run_free(history);

  // LOCK AND REFERENCE
  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      locked       <= 1'b0;
      byte_checked <= 1'b0;
      error_bits   <= '0;
    end else begin
      if (check_en) begin
        history <= locked ? predicted[7:1] : data_byte[7:1];
        locked  <= locked || follows;
      end
      byte_checked <= check_en && (locked || follows);
      error_bits   <= (check_en && locked) ? (predicted ^ data_byte) : 8'd0;
    end
  end

  // SATURATING COUNTERS
  // A byte's checked and error bits are registered, summed at the next clock and
  // added to the counts at the clock after that, so the checking, the sums and the
  // 16-bit adders each have a clock of their own. bits_checked and error_count
  // therefore include a byte two clocks after the byte is taken.
  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      checked_sum  <= '0;
      error_sum    <= '0;
      bits_checked <= '0;
      error_count  <= '0;
    end else begin
      checked_sum  <= byte_checked ? 4'd8 : 4'd0;
      error_sum    <= ones(error_bits);
      bits_checked <= add_held(bits_checked, checked_sum);
      error_count  <= add_held(error_count, error_sum);
    end
  end

endmodule
