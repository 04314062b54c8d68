// Data lane LP and HS sequencer on the byte clock.
`timescale 1ps/1ps
module lane_sequencer (
  input  logic       ck125,
  input  logic       rst_n,
  input  logic       tx_request,
  input  logic       clock_ready,   // clock lane in HS and past T_CLK-PRE
  input  logic       byte_valid,
  input  logic [7:0] byte_in,
  output logic       byte_ready,
  input  logic       timing_load,   // taken in LP-11 only
  input  logic [7:0] t_lpx,
  input  logic [7:0] t_prepare,     // LP-00 up to HS enable, break clock included
  input  logic [7:0] t_zero,
  input  logic [7:0] t_trail,       // trail bytes, the latency clock not included
  input  logic [7:0] t_exit,
  input  logic [7:0] t_timeout,     // HS-zero beyond t_zero waiting for a byte
  output logic       hs_en,
  output logic       lp_p,
  output logic       lp_n,
  output logic       lp_oe,
  output logic       handover_en,
  output logic       hs_closing,    // last HS clock and the break after it
  output logic       burst_active,  // LP-01 until HS is disabled
  output logic [7:0] byte_out
);

  // RESET TIMINGS
  // Counted in byte clocks and checked at the pins in the transistor lane. An LP
  // driver's falling edge crosses 450 mV about 30 to 37 ns after its byte clock,
  // so LP-00 and HS-zero, which start on an LP edge and end on an HS one, lose
  // that time. 11 clocks give 51 ns of prepare at ss and 56 ns at tt, and 24
  // clocks 160 to 165 ns of prepare plus zero. LP-01 is bounded by two falling
  // edges of identical drivers, so only their mismatch counts. The stepped
  // driver's last trail clock runs without group 2, and at ss its level is
  // read as the end of HS, so 8 clocks gave 60.6 ns of trail and 9 are kept.
  // Exit starts on an LP rise to 880 mV and ends on the next LP fall to
  // 450 mV, which comes 6.6 to 17.0 ns later in its byte clock, so 13 clocks
  // give at least 110 ns (12 gave 102.6 at ss with low passives).
  localparam logic [7:0] RESET_LPX     = 8'd7;
  localparam logic [7:0] RESET_PREPARE = 8'd11;
  localparam logic [7:0] RESET_ZERO    = 8'd13;
  localparam logic [7:0] RESET_TRAIL   = 8'd9;
  localparam logic [7:0] RESET_EXIT    = 8'd13;
  localparam logic [7:0] RESET_TIMEOUT = 8'd32;

  localparam logic [7:0] SYNC_BYTE = 8'hB8;

  typedef enum logic [3:0] {
    IDLE,       // LP-11
    LP01,
    LP00,
    BREAK_IN,   // LP-00 with the LP drivers off
    ZERO,
    SYNC,
    PAYLOAD,
    TRAIL,
    FLUSH,      // last trail byte still in the serialiser
    BREAK_OUT   // HS off, LP drivers not yet on
  } state_t;

  state_t     state, state_next;
  logic [9:0] elapsed;       // clocks in the state, this one included, held at 512
  logic       after_burst;

  logic [7:0] lpx_clocks, prepare_clocks, zero_clocks, trail_clocks, exit_clocks, timeout_clocks;

  // TIMING SHADOW
  // The inputs are copied only in LP-11, so a burst never runs on a half-written set.
  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      lpx_clocks     <= RESET_LPX;
      prepare_clocks <= RESET_PREPARE;
      zero_clocks    <= RESET_ZERO;
      trail_clocks   <= RESET_TRAIL;
      exit_clocks    <= RESET_EXIT;
      timeout_clocks <= RESET_TIMEOUT;
    end else if (timing_load && state == IDLE) begin
      lpx_clocks     <= t_lpx;
      prepare_clocks <= t_prepare;
      zero_clocks    <= t_zero;
      trail_clocks   <= t_trail;
      exit_clocks    <= t_exit;
      timeout_clocks <= t_timeout;
    end
  end

  // INTERVAL ENDS
  // Each state ends when its elapsed clocks reach its length, and a zero setting is
  // taken as one clock, so no state is skipped. Since elapsed is at least 1, a
  // setting of 0 and of 1 end alike without a floor. The prepare length is formed a
  // clock after the shadow is loaded, which keeps its subtraction out of the state's
  // own path. It is first needed in LP-00, at least a clock after the last LP-11
  // clock in which the shadow can change. The time-out compares the clocks spent in
  // HS-zero beyond its length with the setting, so no sum of the two is needed.
  logic [7:0] lp00_length;
  logic [7:0] overtime;      // clocks in HS-zero beyond its length
  logic       idle_done, lp01_done, lp00_done, zero_done, zero_expired, trail_done;

  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n)
      lp00_length <= RESET_PREPARE - 8'd1;
    else
      lp00_length <= (prepare_clocks < 8'd2) ? 8'd1 : prepare_clocks - 8'd1;
  end

  assign idle_done    = (elapsed >= {2'b0, lpx_clocks}) && (!after_burst || elapsed >= {2'b0, exit_clocks});
  assign lp01_done    = (elapsed >= {2'b0, lpx_clocks});
  assign lp00_done    = (elapsed >= {2'b0, lp00_length});
  assign zero_done    = (elapsed >= {2'b0, zero_clocks});
  assign zero_expired = zero_done && (overtime >= timeout_clocks);
  assign trail_done   = (elapsed >= {2'b0, trail_clocks});

  assign byte_ready = (state == SYNC) || (state == PAYLOAD);

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      IDLE:      if (tx_request && clock_ready && idle_done) state_next = LP01;
      LP01:      if (lp01_done) state_next = LP00;
      LP00:      if (lp00_done) state_next = BREAK_IN;
      BREAK_IN:  state_next = ZERO;
      ZERO:      if (zero_done && byte_valid) state_next = SYNC;
                 else if (zero_expired) state_next = TRAIL;
      SYNC,
      PAYLOAD:   if (byte_valid) state_next = PAYLOAD;
                 else state_next = TRAIL;
      TRAIL:     if (trail_done) state_next = FLUSH;
      FLUSH:     state_next = BREAK_OUT;
      BREAK_OUT: state_next = IDLE;
      default:   state_next = IDLE;
    endcase
  end

  // OUTPUT DECODE
  logic hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next;

  always_comb begin
    case (state_next)                   // hs_en lp_oe lp_p lp_n handover active
      IDLE:      {hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next} = 6'b0_1_1_1_0_0;
      LP01:      {hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next} = 6'b0_1_0_1_0_1;
      LP00:      {hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next} = 6'b0_1_0_0_1_1;
      BREAK_IN:  {hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next} = 6'b0_0_0_0_1_1;
      BREAK_OUT: {hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next} = 6'b0_0_1_1_0_0;
      default:   {hs_en_next, lp_oe_next, lp_p_next, lp_n_next, handover_next, active_next} = 6'b1_0_0_0_0_1;
    endcase
  end

  // STATE AND REGISTERED OUTPUTS
  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      elapsed      <= 10'd1;
      overtime     <= '0;
      after_burst  <= 1'b0;
      hs_en        <= 1'b0;
      lp_p         <= 1'b1;
      lp_n         <= 1'b1;
      lp_oe        <= 1'b1;
      handover_en  <= 1'b0;
      hs_closing   <= 1'b0;
      burst_active <= 1'b0;
      byte_out     <= 8'h00;
    end else begin
      state <= state_next;
      if (state_next != state)
        elapsed <= 10'd1;
      else if (elapsed != 10'd512)
        elapsed <= elapsed + 10'd1;
      if (state == ZERO && state_next == ZERO && zero_done)
        overtime <= overtime + 8'd1;
      else
        overtime <= '0;
      if (state == BREAK_OUT)
        after_burst <= 1'b1;

      hs_en        <= hs_en_next;
      lp_oe        <= lp_oe_next;
      lp_p         <= lp_p_next;
      lp_n         <= lp_n_next;
      handover_en  <= handover_next;
      hs_closing   <= (state_next == FLUSH) || (state_next == BREAK_OUT);
      burst_active <= active_next;

      // Trail repeats the inverse of the last bit sent, bit 7 of the last byte.
      case (state_next)
        SYNC:        byte_out <= SYNC_BYTE;
        PAYLOAD:     byte_out <= byte_in;
        TRAIL:       if (state != TRAIL) byte_out <= {8{~byte_out[7]}};
        FLUSH:       byte_out <= byte_out;
        default:     byte_out <= 8'h00;
      endcase
    end
  end

endmodule
