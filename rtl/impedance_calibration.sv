// Driver impedance calibration against the quarter-scale replica, on the byte clock.
`timescale 1ps/1ps
module impedance_calibration #(
  parameter logic [4:0]  RESET_CODE     = 5'd12,
  parameter int unsigned SETTLE_CLOCKS  = 2,     // trial code on the replica before each strobe
  parameter int unsigned MUX_CLOCKS     = 4,     // more before the first strobe of a step
  parameter int unsigned REPEAT_CLOCKS  = 256,   // idle byte clocks between calibrations
  parameter int unsigned TIMEOUT_CLOCKS = 4096   // longest calibration, pauses included
) (
  input  logic       ck125,
  input  logic       rst_n,
  input  logic       enable,          // from the register block
  input  logic       lane_lp11,       // data lane in LP-11: codes may be committed
  input  logic       decision,        // comparator: 1 when the sensed replica node is above its reference
  output logic       strobe,          // comparator clock
  output logic [1:0] step,            // 0 rail check, 1 pull-down, 2 pull-up, 3 idle
  output logic [4:0] trial_pu_code,   // to the replica only
  output logic [4:0] trial_pd_code,
  output logic [4:0] pu_code,         // committed, to the drivers
  output logic [4:0] pd_code,
  output logic       fail,
  output logic       busy
);

  localparam logic [1:0] STEP_RAIL = 2'd0;
  localparam logic [1:0] STEP_PD   = 2'd1;
  localparam logic [1:0] STEP_PU   = 2'd2;
  localparam logic [1:0] STEP_IDLE = 2'd3;

  localparam int WAIT_BITS = $clog2(REPEAT_CLOCKS + 1);
  localparam int AGE_BITS  = $clog2(TIMEOUT_CLOCKS + 1);
  localparam int AGE_LOW   = AGE_BITS / 2;

  // Each decision takes SETTLE_CLOCKS byte clocks with the new trial code and the
  // comparator in reset, then one with the strobe high, and the decision is taken at
  // the edge that ends it. One clock of settling left the comparator's preamplifier
  // and the replica node a millivolt short after a large step at ss. A new step moves
  // both comparator inputs by up to 200 mV, and the preamplifier's tail capacitor
  // follows at about 11 mV/ns, so a step holds MUX_CLOCKS before its settling clocks.
  typedef enum logic [2:0] {
    IDLE,
    MUX,        // step just changed
    SETTLE,     // trial code on the replica, comparator in reset
    DECIDE,     // strobe high
    DONE
  } state_t;

  // Phases within a half: five search bits, then the two confirmations.
  typedef enum logic [2:0] {
    BIT4, BIT3, BIT2, BIT1, BIT0,
    CONFIRM_LOW,
    CONFIRM_HIGH
  } phase_t;

  state_t      state;
  phase_t      phase;
  logic [4:0]  result;         // crossing found so far, in trial codes
  logic [4:0]  trial;
  logic [4:0]  found_pd;
  logic        cycle_fail;
  logic [WAIT_BITS-1:0] wait_count;
  logic [AGE_BITS-1:0]  age;
  logic        age_wrap;       // lower half of age all ones
  logic [2:0]  settle_count;
  logic        too_weak;
  logic        timed_out;

  // SEARCH DIRECTION
  // The replica carries a half-code leg throughout, so trial t stands for code t + 0.5.
  // Pull-down: its node above vddhs/4 means too little conductance. Pull-up: its node
  // below 3/4 vddhs does.
  assign too_weak  = (step == STEP_PU) ? !decision : decision;
  assign timed_out = (age >= AGE_BITS'(TIMEOUT_CLOCKS));

  // TRIAL CODE FOR THE NEXT DECISION
  function automatic logic [4:0] bit_trial(input phase_t next, input logic [4:0] base);
    case (next)
      BIT4:    bit_trial = base | 5'b10000;
      BIT3:    bit_trial = base | 5'b01000;
      BIT2:    bit_trial = base | 5'b00100;
      BIT1:    bit_trial = base | 5'b00010;
      BIT0:    bit_trial = base | 5'b00001;
      default: bit_trial = base;
    endcase
  endfunction

  // Confirmations need a full code of room on each side of the crossing. The code
  // taken is result + 1, so result must lie in 1 to 29.
  function automatic logic room(input logic [4:0] crossing);
    room = (crossing >= 5'd1) && (crossing <= 5'd29);
  endfunction

  always_ff @(posedge ck125 or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      phase         <= BIT4;
      step          <= STEP_IDLE;
      strobe        <= 1'b0;
      trial         <= 5'd0;
      result        <= 5'd0;
      found_pd      <= RESET_CODE;
      cycle_fail    <= 1'b0;
      wait_count    <= '0;
      age           <= '0;
      age_wrap      <= 1'b0;
      settle_count  <= '0;
      pu_code       <= RESET_CODE;
      pd_code       <= RESET_CODE;
      fail          <= 1'b0;
      busy          <= 1'b0;
    end else if (!enable) begin
      state      <= IDLE;
      step       <= STEP_IDLE;
      strobe     <= 1'b0;
      trial      <= 5'd0;
      busy       <= 1'b0;
      wait_count <= '0;
    end else begin
      // The upper half of the age steps when the lower half wraps. The wrap is
      // registered a clock ahead, so no carry runs through all of the age in a clock.
      if (busy && !timed_out) begin
        age[AGE_LOW-1:0] <= age[AGE_LOW-1:0] + 1'b1;
        age_wrap         <= (age[AGE_LOW-1:0] == AGE_LOW'((1 << AGE_LOW) - 2));
        if (age_wrap)
          age[AGE_BITS-1:AGE_LOW] <= age[AGE_BITS-1:AGE_LOW] + 1'b1;
      end

      case (state)

        // START
        // A calibration starts only in LP-11, after the repeat interval.
        IDLE: begin
          strobe <= 1'b0;
          if (wait_count != '0)
            wait_count <= wait_count - 1'b1;
          else if (lane_lp11) begin
            busy       <= 1'b1;
            age        <= '0;
            age_wrap   <= 1'b0;
            cycle_fail <= 1'b0;
            step       <= STEP_RAIL;
            settle_count <= 3'(MUX_CLOCKS - 1);
            state      <= MUX;
          end
        end

        MUX: begin
          if (timed_out)
            state <= DONE;
          else if (lane_lp11) begin
            if (settle_count != '0)
              settle_count <= settle_count - 1'b1;
            else begin
              settle_count <= 3'(SETTLE_CLOCKS - 1);
              state        <= SETTLE;
            end
          end
        end

        // DECISIONS
        // Outside LP-11 the comparator stays in reset and the search holds where it is.
        SETTLE: begin
          if (timed_out)
            state <= DONE;
          else if (lane_lp11) begin
            if (settle_count != '0)
              settle_count <= settle_count - 1'b1;
            else begin
              strobe <= 1'b1;
              state  <= DECIDE;
            end
          end
        end

        DECIDE: begin
          strobe       <= 1'b0;
          settle_count <= 3'(SETTLE_CLOCKS - 1);
          state        <= SETTLE;

          if (step == STEP_RAIL) begin
            // RAIL CHECK
            if (!decision) begin
              cycle_fail <= 1'b1;
              state      <= DONE;
            end else begin
              step   <= STEP_PD;
              phase  <= BIT4;
              result <= 5'd0;
              trial  <= 5'b10000;
              settle_count <= 3'(MUX_CLOCKS - 1);
              state  <= MUX;
            end
          end else begin
            case (phase)
              // BINARY SEARCH
              BIT4, BIT3, BIT2, BIT1, BIT0: begin
                logic [4:0] kept;
                kept = too_weak ? trial : result;
                result <= kept;
                if (phase == BIT0) begin
                  if (!room(kept)) begin
                    cycle_fail <= 1'b1;
                    state      <= DONE;
                  end else begin
                    phase <= CONFIRM_LOW;
                    trial <= kept - 5'd1;
                  end
                end else begin
                  phase <= phase_t'(phase + 3'd1);
                  trial <= bit_trial(phase_t'(phase + 3'd1), kept);
                end
              end

              // CONFIRMATION
              // One code below the crossing must read too weak, and one above too strong.
              CONFIRM_LOW: begin
                if (!too_weak) begin
                  cycle_fail <= 1'b1;
                  state      <= DONE;
                end else begin
                  phase <= CONFIRM_HIGH;
                  trial <= result + 5'd2;
                end
              end

              CONFIRM_HIGH: begin
                if (too_weak) begin
                  cycle_fail <= 1'b1;
                  state      <= DONE;
                end else if (step == STEP_PD) begin
                  found_pd <= result + 5'd1;
                  step     <= STEP_PU;
                  phase    <= BIT4;
                  result   <= 5'd0;
                  trial    <= 5'b10000;
                  settle_count <= 3'(MUX_CLOCKS - 1);
                  state    <= MUX;
                end else begin
                  state <= DONE;
                end
              end

              default: begin
                cycle_fail <= 1'b1;
                state      <= DONE;
              end
            endcase
          end
        end

        // COMMIT
        // Codes change only in LP-11. A calibration that failed or timed out keeps the
        // old codes and raises the flag until one passes.
        DONE: begin
          strobe <= 1'b0;
          if (cycle_fail || timed_out) begin
            fail       <= 1'b1;
            busy       <= 1'b0;
            step       <= STEP_IDLE;
            trial      <= 5'd0;
            wait_count <= WAIT_BITS'(REPEAT_CLOCKS);
            state      <= IDLE;
          end else if (lane_lp11) begin
            pd_code    <= found_pd;
            pu_code    <= result + 5'd1;
            fail       <= 1'b0;
            busy       <= 1'b0;
            step       <= STEP_IDLE;
            trial      <= 5'd0;
            wait_count <= WAIT_BITS'(REPEAT_CLOCKS);
            state      <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign trial_pd_code = (step == STEP_PD) ? trial : 5'd0;
  assign trial_pu_code = (step == STEP_PU) ? trial : 5'd0;

endmodule
