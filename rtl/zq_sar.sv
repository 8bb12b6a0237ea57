// ZQ calibration by successive approximation in both comparator swap states.
`timescale 1ps/1ps

module zq_sar #(
    parameter int SETTLE_CYCLES = 8          // replica codes to comparator clock
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       zq_cmp,
    output logic [5:0] zq_pu,
    output logic [5:0] zq_pd,
    output logic       zq_phase,
    output logic       zq_swap,
    output logic       zq_clk,
    output logic       busy,
    output logic       done,                 // one-cycle pulse
    output logic       fail,
    output logic [5:0] pd_code,              // averaged codes as found
    output logic [5:0] pu_code,
    output logic [23:0] state_codes,         // pd swap 0, pd swap 1, pu swap 0, pu swap 1
    output logic [5:0] drv_pu,
    output logic [5:0] drv_pd
);

  typedef enum logic [2:0] {IDLE, SETTLE, PULSE, DECIDE, FINISH} state_t;
  typedef enum logic [1:0] {SEARCH, BRACKET_START, BRACKET_BELOW, BRACKET_ABOVE} task_t;

  state_t     state;
  task_t      step;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic [5:0] found [2];
  logic [3:0] settle;
  logic       low_up;
  logic       above;
  logic       up;
  logic [6:0] sum;
  logic [6:0] pd_sum, pu_sum;

  // A comparison says "up" when the code must rise to reach VDDQ/2 at the zq node. A higher code
  // means a stronger leg, so the pull-down (phase 0) pulls the node down and the pull-up (phase 1)
  // pulls it up.
  assign above = zq_swap ? ~zq_cmp : zq_cmp;
  assign up    = zq_phase ? ~above : above;
  assign sum   = {1'b0, found[0]} + {1'b0, found[1]} + 7'd1;

  // Averaged codes from the recorded pairs
  assign pd_sum  = {1'b0, state_codes[5:0]} + {1'b0, state_codes[11:6]} + 7'd1;
  assign pu_sum  = {1'b0, state_codes[17:12]} + {1'b0, state_codes[23:18]} + 7'd1;
  assign pd_code = pd_sum[6:1];
  assign pu_code = pu_sum[6:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      step        <= SEARCH;
      bit_index   <= '0;
      code        <= 6'd32;
      settle      <= '0;
      low_up      <= 1'b0;
      zq_pu       <= 6'd32;
      zq_pd       <= 6'd32;
      zq_phase    <= 1'b0;
      zq_swap     <= 1'b0;
      zq_clk      <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      state_codes <= {4{6'd32}};
      drv_pu      <= 6'd32;
      drv_pd      <= 6'd32;
    end else begin
      done   <= 1'b0;
      zq_clk <= 1'b0;
      if (abort && state != IDLE) begin
        state    <= IDLE;
        busy     <= 1'b0;
        fail     <= 1'b1;
        zq_phase <= 1'b0;
        zq_swap  <= 1'b0;
        zq_pu    <= 6'd32;
        zq_pd    <= 6'd32;
        drv_pu   <= 6'd32;
        drv_pd   <= 6'd32;
      end else begin
        case (state)
          IDLE: if (start) begin
            busy      <= 1'b1;
            fail      <= 1'b0;
            zq_phase  <= 1'b0;
            zq_swap   <= 1'b0;
            zq_pu     <= 6'd32;
            zq_pd     <= 6'd32;
            drv_pu    <= 6'd32;
            drv_pd    <= 6'd32;
            step      <= SEARCH;
            bit_index <= 3'd5;
            code      <= 6'd32;
            settle    <= '0;
            state     <= SETTLE;
          end

          // TRIAL CODE ON THE REPLICA UNDER TEST
          SETTLE: begin
            if (zq_phase)
              zq_pu <= code;
            else
              zq_pd <= code;
            if (settle == 4'(SETTLE_CYCLES - 1)) begin
              zq_clk <= 1'b1;
              state  <= PULSE;
            end
            settle <= settle + 4'd1;
          end

          // The comparator output is valid from the cycle after the clock pulse.
          PULSE: state <= DECIDE;

          DECIDE: begin
            settle <= '0;
            state  <= SETTLE;
            case (step)
              SEARCH: begin
                if (!up)
                  code[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                  step <= BRACKET_START;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  code[bit_index - 3'd1] <= 1'b1;
                end
              end

              // The code below the found one and the code two above it must fall on either side of VDDQ/2.
              // Where the target lies within the comparator's noise of a code, the search can stop one code
              // either side of the true step, and that code's own compare is random. Those two compares are
              // clear of it. At the top of the range the upper compare is made at code 63.
              BRACKET_START: begin
                if (code == 6'd0 || code == 6'd63) begin
                  fail  <= 1'b1;
                  state <= FINISH;
                end else begin
                  code <= code - 6'd1;
                  step <= BRACKET_BELOW;
                end
              end

              BRACKET_BELOW: begin
                low_up <= up;
                code   <= (code >= 6'd60) ? 6'd63 : code + 6'd3;
                step   <= BRACKET_ABOVE;
              end

              default: begin
                if (!low_up || up)
                  fail <= 1'b1;
                state <= FINISH;
              end
            endcase
          end

          // NEXT SWAP STATE OR PHASE
          FINISH: begin
            step      <= SEARCH;
            bit_index <= 3'd5;
            code      <= 6'd32;
            settle    <= '0;
            state     <= SETTLE;
            if (!zq_swap) begin
              zq_swap <= 1'b1;
            end else if (!zq_phase) begin
              zq_swap  <= 1'b0;
              zq_phase <= 1'b1;
              zq_pd    <= sum[6:1];
              state_codes[11:0] <= {found[1], found[0]};
            end else begin
              zq_swap  <= 1'b0;
              zq_phase <= 1'b0;
              zq_pu    <= 6'd32;
              zq_pd    <= 6'd32;
              state_codes[23:12] <= {found[1], found[0]};
              busy     <= 1'b0;
              done     <= 1'b1;
              state    <= IDLE;
              // The pull-down replica still holds its average from the first phase.
              if (!fail) begin
                drv_pu <= sum[6:1];
                drv_pd <= zq_pd;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Storage only: both are written in each phase before FINISH reads them.
  always_ff @(posedge clk)
    if (state == DECIDE && step == BRACKET_START && !abort)
      found[zq_swap] <= code;

endmodule
