// One gated read or calibration window: command, gate timing, FIFO drain, checks and counts.
`timescale 1ps/1ps

module burst_engine #(
    parameter int GAP_CYCLES   = 2,    // gate close to the next command, core cycles
    parameter int DRAIN_CYCLES = 16    // longest wait for nibbles after the gate closes
) (
    input  logic          clk,
    input  logic          rst_n,

    // request
    input  logic          start,
    input  logic [1:0]    kind,          // 0 READ, 1 gate window only, 2 TOGGLE_ON, 3 TOGGLE_OFF
    input  logic          pattern,       // dram_pat with READ
    input  logic [9:0]    open_ui0,
    input  logic [9:0]    close_ui0,
    input  logic [9:0]    open_ui1,
    input  logic [9:0]    close_ui1,
    input  logic [4:0]    expect_nibbles,
    input  logic          order15,
    input  logic          seeded,
    input  logic [6:0]    window_start0, // decision index of the first checked or seed bit
    input  logic [6:0]    window_start1,
    input  logic [6:0]    window_length,

    // FIFO words
    input  logic [127:0]  word0,
    input  logic [2:0]    count0,
    input  logic [127:0]  word1,
    input  logic [2:0]    count1,

    output logic          busy,
    output logic          done,          // one-cycle pulse, results valid with it
    output logic [1:0]    dram_cmd,
    output logic          dram_pat,
    output logic          gate_go,
    output logic [9:0]    gate_open0,
    output logic [9:0]    gate_close0,
    output logic [9:0]    gate_open1,
    output logic [9:0]    gate_close1,
    output logic [9:0]    nibbles,       // byte b in [5b +: 5]
    output logic [13:0]   checked,       // byte b in [7b +: 7]
    output logic [127:0]  errors,        // lane l in [8l +: 8]
    output logic [111:0]  ones_even,     // lane l in [7l +: 7], decisions 0 to 63
    output logic [111:0]  ones_odd
);

  typedef enum logic [2:0] {IDLE, WAIT_GAP, ISSUE, RUN, COMMAND} state_t;

  state_t      state;
  logic [1:0]  request_kind;
  logic        request_seeded;
  logic        request_order15;
  logic [6:0]  request_start [2];
  logic [6:0]  request_length;
  logic [4:0]  request_expect;
  logic [6:0]  close_cycle;
  logic [7:0]  cycle;
  logic [4:0]  gap;
  logic        clear;
  logic [4:0]  nibble_count [2];
  logic [6:0]  checked_count [2];
  logic [31:0] seed_mask;    // byte b in [16b +: 16]
  logic [31:0] check_mask;
  logic [31:0] ones_mask;
  logic [9:0]  close_max;
  logic        complete;

  function automatic logic [4:0] popcount16(input logic [15:0] value);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++)
      total = total + {4'd0, value[i]};
    return total;
  endfunction

  // BIT MASKS OF EACH BYTE'S WORD
  always_comb begin
    logic [7:0] decision;
    logic [7:0] seed_end;
    logic [7:0] check_begin;
    logic [7:0] check_end;
    for (int b = 0; b < 2; b++) begin
      seed_end    = {1'b0, request_start[b]} + (request_order15 ? 8'd15 : 8'd7);
      check_begin = request_seeded ? {1'b0, request_start[b]} : seed_end;
      check_end   = {1'b0, request_start[b]} + {1'b0, request_length};
      for (int i = 0; i < 16; i++) begin
        decision = {1'b0, nibble_count[b], 2'b00} + 8'(i);
        seed_mask[16*b + i]  = (i < 4 * (b == 0 ? count0 : count1)) && !request_seeded &&
                           (decision >= {1'b0, request_start[b]}) && (decision < seed_end);
        check_mask[16*b + i] = (i < 4 * (b == 0 ? count0 : count1)) &&
                           (decision >= check_begin) && (decision < check_end);
        ones_mask[16*b + i]  = (i < 4 * (b == 0 ? count0 : count1)) && (decision < 8'd64);
      end
    end
  end

  assign close_max = (gate_close0 > gate_close1) ? gate_close0 : gate_close1;
  assign complete  = (nibble_count[0] >= request_expect) && (nibble_count[1] >= request_expect);

  // LANE CHECKERS
  for (genvar lane = 0; lane < 16; lane++) begin : g_lane
    localparam logic [15:0] PRBS15_SEED = 16'h1D2B + 16'h0101 * lane;
    localparam logic [14:0] PRBS7_SEED  = 15'(lane + 1);

    logic [7:0]  lane_errors;
    logic [15:0] lane_word;
    logic [15:0] lane_seed_mask, lane_check_mask, lane_ones_mask;
    logic [6:0]  lane_even, lane_odd;

    assign lane_word       = (lane < 8) ? word0[(lane % 8)*16 +: 16] : word1[(lane % 8)*16 +: 16];
    assign lane_seed_mask  = (lane < 8) ? seed_mask[15:0] : seed_mask[31:16];
    assign lane_check_mask = (lane < 8) ? check_mask[15:0] : check_mask[31:16];
    assign lane_ones_mask  = (lane < 8) ? ones_mask[15:0] : ones_mask[31:16];
    assign errors[lane*8 +: 8]    = lane_errors;
    assign ones_even[lane*7 +: 7] = lane_even;
    assign ones_odd[lane*7 +: 7]  = lane_odd;

    prbs_check u_check (
      .clk        (clk),
      .rst_n      (rst_n),
      .clear      (clear),
      .order15    (request_order15),
      .seeded     (request_seeded),
      .seed       (request_order15 ? PRBS15_SEED[14:0] : PRBS7_SEED),
      .data       (lane_word),
      .seed_mask  (lane_seed_mask),
      .check_mask (lane_check_mask),
      .errors     (lane_errors)
    );

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        lane_even <= '0;
        lane_odd  <= '0;
      end else if (clear) begin
        lane_even <= '0;
        lane_odd  <= '0;
      end else begin
        lane_even <= lane_even + {2'd0, popcount16(lane_word & lane_ones_mask & 16'h5555)};
        lane_odd  <= lane_odd + {2'd0, popcount16(lane_word & lane_ones_mask & 16'hAAAA)};
      end
    end
  end

  // NIBBLE AND BIT COUNTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nibble_count[0]  <= '0;
      nibble_count[1]  <= '0;
      checked_count[0] <= '0;
      checked_count[1] <= '0;
    end else if (clear) begin
      nibble_count[0]  <= '0;
      nibble_count[1]  <= '0;
      checked_count[0] <= '0;
      checked_count[1] <= '0;
    end else if (state == RUN) begin
      nibble_count[0]  <= nibble_count[0] + {2'd0, count0};
      nibble_count[1]  <= nibble_count[1] + {2'd0, count1};
      checked_count[0] <= checked_count[0] + {2'd0, popcount16(check_mask[15:0])};
      checked_count[1] <= checked_count[1] + {2'd0, popcount16(check_mask[31:16])};
    end
  end

  assign nibbles = {nibble_count[1], nibble_count[0]};
  assign checked = {checked_count[1], checked_count[0]};

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      request_kind    <= '0;
      request_seeded  <= 1'b0;
      request_order15 <= 1'b0;
      request_start[0] <= '0;
      request_start[1] <= '0;
      request_length  <= '0;
      request_expect  <= '0;
      close_cycle     <= '0;
      cycle           <= '0;
      gap             <= 5'(GAP_CYCLES);
      clear           <= 1'b0;
      busy            <= 1'b0;
      done            <= 1'b0;
      dram_cmd        <= 2'd0;
      dram_pat        <= 1'b0;
      gate_go         <= 1'b0;
      gate_open0      <= '0;
      gate_close0     <= '0;
      gate_open1      <= '0;
      gate_close1     <= '0;
    end else begin
      done  <= 1'b0;
      clear <= 1'b0;
      if (state == RUN && cycle < {1'b0, close_cycle})
        gap <= '0;
      else if (gap != 5'h1f)
        gap <= gap + 5'd1;

      case (state)
        IDLE: if (start) begin
          busy            <= 1'b1;
          request_kind    <= kind;
          request_seeded  <= seeded;
          request_order15 <= order15;
          request_start[0] <= window_start0;
          request_start[1] <= window_start1;
          request_length  <= window_length;
          request_expect  <= expect_nibbles;
          dram_pat        <= pattern;
          if (kind[1]) begin
            dram_cmd <= kind;
            state    <= COMMAND;
          end else begin
            gate_open0  <= open_ui0;
            gate_close0 <= close_ui0;
            gate_open1  <= open_ui1;
            gate_close1 <= close_ui1;
            state       <= WAIT_GAP;
          end
        end

        COMMAND: begin
          dram_cmd <= 2'd0;
          busy     <= 1'b0;
          done     <= 1'b1;
          state    <= IDLE;
        end

        // The next gate must not open within the retimer's late reset after the last close.
        WAIT_GAP: if (gap >= 5'(GAP_CYCLES)) begin
          dram_cmd    <= (request_kind == 2'd0) ? 2'd1 : 2'd0;
          gate_go     <= 1'b1;
          clear       <= 1'b1;
          close_cycle <= 7'((close_max + 10'd15) >> 4);
          state       <= ISSUE;
        end

        ISSUE: begin
          dram_cmd <= 2'd0;
          gate_go  <= 1'b0;
          cycle    <= '0;
          state    <= RUN;
        end

        RUN: begin
          cycle <= cycle + 8'd1;
          if ((cycle > {1'b0, close_cycle} && complete) ||
              cycle >= {1'b0, close_cycle} + 8'(DRAIN_CYCLES)) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
