// PRBS7 byte checker, locks on the first non-zero seven bits and counts bit errors.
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

  logic [6:0] history;  // reference bits, [6] the latest
  logic       filled;   // seven bits received since reset
  logic [6:0] history_next;
  logic [7:0] checked_now, errors_now;
  logic [7:0] checked_bits, error_bits;   // bits of the byte before
  logic [3:0] checked_sum, error_sum;     // their sums, a clock later

  // Until seven bits are in, the received bits seed the reference. After
  // that the reference runs free, so a flipped bit counts once and not three
  // times as in a self-synchronising checker. An all-zero seed is the one
  // state that PRBS7 never reaches and the only one a dead lane gives, so
  // the checker keeps shifting bits in until the seed holds a one. A byte
  // brings eight bits, so after the first one the seed is always full.
  //
  // Until lock the reference is the received bits themselves, so the lock
  // test at each bit reads the received window and not the reference that
  // the bits before it built. A bit predicted from the free-running reference
  // then depends on at most two bits predicted before it, and no chain runs
  // through all eight.
  function automatic logic [22:0] check_byte(input logic [6:0] start, input logic start_filled,
                                             input logic [7:0] data);
    logic [14:0] received;   // in time order, the seed in [6:0]
    logic [14:0] reference;
    logic [7:0]  checked;
    logic [7:0]  errors;
    logic        locked_now;
    logic        predicted;
    received   = {data, start};
    reference  = received;
    checked    = '0;
    errors     = '0;
    locked_now = 1'b0;
    for (int i = 0; i < 8; i++) begin
      locked_now = locked_now || ((start_filled || i == 7) && received[i +: 7] != 7'd0);
      predicted  = reference[i] ^ reference[i + 1];
      if (locked_now) begin
        checked[i]       = 1'b1;
        errors[i]        = predicted ^ received[i + 7];
        reference[i + 7] = predicted;
      end
    end
    check_byte = {reference[14:8], checked, errors};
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

  // The checked bits run from the bit that locked to the end of the byte, so their
  // count follows from where they start.
  function automatic logic [3:0] checked_count(input logic [7:0] run);
    checked_count[3] = run[0];
    checked_count[2] = run[4] && !run[0];
    checked_count[1] = (run[6] && !run[4]) || (run[2] && !run[0]);
    checked_count[0] = (run[7] && !run[6]) || (run[5] && !run[4]) || (run[3] && !run[2]) || (run[1] && !run[0]);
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

  assign {history_next, checked_now, errors_now} = check_byte(history, filled, data_byte);

  // SATURATING COUNTERS
  // A byte's checked and error bits are registered, summed at the next clock and
  // added to the counts at the clock after that, so the checking loop, the sums
  // and the 16-bit adders each have a clock of their own. bits_checked and
  // error_count therefore include a byte two clocks after the byte is taken.
  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      filled       <= 1'b0;
      checked_bits <= '0;
      error_bits   <= '0;
      checked_sum  <= '0;
      error_sum    <= '0;
      bits_checked <= '0;
      error_count  <= '0;
    end else begin
      if (check_en) begin
        history <= history_next;
        filled  <= 1'b1;
      end
      checked_bits <= check_en ? checked_now : 8'd0;
      error_bits   <= check_en ? errors_now : 8'd0;
      checked_sum  <= checked_count(checked_bits);
      error_sum    <= ones(error_bits);
      bits_checked <= add_held(bits_checked, checked_sum);
      error_count  <= add_held(error_count, error_sum);
    end
  end

  assign locked = filled && (history != 7'd0);

endmodule
