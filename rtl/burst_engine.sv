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

    // FIFOs
    input  logic [127:0]  word0,
    input  logic [2:0]    count0,
    input  logic          fresh0,
    input  logic          stale0,
    input  logic [4:0]    written0,
    input  logic          drained0,
    input  logic [127:0]  word1,
    input  logic [2:0]    count1,
    input  logic          fresh1,
    input  logic          stale1,
    input  logic [4:0]    written1,
    input  logic          drained1,
    output logic          fifo_restart,
    output logic          fifo_flush,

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

  typedef enum logic [2:0] {IDLE, WAIT_GAP, ISSUE, RUN} state_t;

  state_t      state;
  logic [1:0]  request_kind;
  logic        request_seeded;
  logic        request_order15;
  logic        request_order7;
  logic [3:0]  request_offset [2];  // table index of the anchor word
  logic [7:0]  syndrome_begin [2];
  logic [7:0]  check_begin [2];
  logic [7:0]  window_end [2];
  logic [1:0]  request_watch;
  logic [1:0]  request_anchor;
  logic [4:0]  request_expect;
  logic [6:0]  close_cycle;
  logic [7:0]  cycle;
  logic [4:0]  gap;
  logic        clear;
  logic        write_live;          // the FIFOs' write side out of reset
  logic        active;
  logic [2:0]  position [2];        // word index within the burst
  logic [31:0] lane_mask;           // byte b in [16b +: 16]
  logic [1:0]  anchor;
  logic [9:0]  close_max;
  logic        complete;

  // Decisions 16 to 22 of a PRBS-7 window that starts at the given state at decision `offset`.
  function automatic logic [6:0] prbs7_anchor(input logic [6:0] start_state, input logic [3:0] offset);
    logic [6:0]  value;
    logic [22:0] run;
    value = start_state;
    for (int k = 0; k < 23; k++) begin
      run[k] = value[0];
      value  = {value[5:0], value[6] ^ value[5]};
    end
    return run[5'd16 - {1'b0, offset} +: 7];
  endfunction

  // Bits of word `index` at or after a decision.
  function automatic logic [15:0] from_decision(input logic [7:0] decision, input logic [2:0] index);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++)
      bits[i] = (4'(i) >= decision[3:0]);
    if (decision[7:4] < {1'b0, index})
      return '1;
    if (decision[7:4] > {1'b0, index})
      return '0;
    return bits;
  endfunction

  // Decision windows of each byte: seed and check bits from the window start, syndromes from the
  // first bit whose taps are both inside the window.
  function automatic logic [23:0] request_bounds(input logic [6:0] first, input logic [6:0] length,
                                                 input logic prbs15, input logic use_seed);
    logic [7:0] syndrome_first, check_first, last;
    syndrome_first = {1'b0, first} + (prbs15 ? 8'd15 : 8'd7);
    check_first    = use_seed ? {1'b0, first} : syndrome_first;
    last           = {1'b0, first} + {1'b0, length};
    return {last, check_first, syndrome_first};
  endfunction

  function automatic logic reaches_anchor(input logic [6:0] first, input logic [6:0] length);
    return (first < 7'd16) && ({1'b0, first} + {1'b0, length} >= 8'd31);
  endfunction

  // BIT MASKS OF EACH BYTE'S WORD
  assign active = (state == RUN);

  always_comb begin
    logic [15:0] valid, syndrome_span, ones_span;
    logic [2:0]  count;
    for (int b = 0; b < 2; b++) begin
      count = (b == 0) ? count0 : count1;
      for (int k = 0; k < 4; k++)
        valid[4*k +: 4] = {4{active && (3'(k) < count)}};
      syndrome_span = from_decision(syndrome_begin[b], position[b]) & ~from_decision(window_end[b], position[b]);
      ones_span     = (position[b] < 3'd4) ? 16'hffff : 16'h0000;
      lane_mask[16*b +: 16]  = valid & ((request_kind == 2'd1) ? ones_span : syndrome_span);
      anchor[b] = active && request_anchor[b] && (position[b] == 3'd1) && (count == 3'd4);
    end
  end

  assign close_max = (gate_close0 > gate_close1) ? gate_close0 : gate_close1;
  assign complete  = (written0 >= request_expect) && (written1 >= request_expect);

  // SEEDED REFERENCES
  // The PRBS-7 run is linear in its seed, so each byte forms the anchor bits of the five single-bit
  // seeds once, and each lane adds those of its own seed's bits (seeds 1 to 16).
  logic [6:0] unit_anchor [2][5];

  always_comb
    for (int b = 0; b < 2; b++)
      for (int k = 0; k < 5; k++)
        unit_anchor[b][k] = prbs7_anchor(7'(1 << k), request_offset[b]);

  // LANE CHECKERS
  for (genvar lane = 0; lane < 16; lane++) begin : g_lane
    localparam logic [6:0] PRBS7_SEED = 7'(lane + 1);
    localparam int         BYTE       = lane / 8;

    logic [6:0] reference;

    always_comb begin
      reference = '0;
      for (int k = 0; k < 5; k++)
        if (PRBS7_SEED[k])
          reference = reference ^ unit_anchor[BYTE][k];
    end

    prbs_check u_check (
      .clk           (clk),
      .clear         (clear),
      .order15       (request_order15),
      .order7        (request_order7),
      .seeded        (request_seeded),
      .ones          (request_kind == 2'd1),
      .watch         (request_watch[BYTE]),
      .anchor        (anchor[BYTE]),
      .reference     (reference),
      .data          ((BYTE == 0) ? word0[(lane % 8)*16 +: 16] : word1[(lane % 8)*16 +: 16]),
      .fresh         ((BYTE == 0) ? fresh0 : fresh1),
      .stale         ((BYTE == 0) ? stale0 : stale1),
      .mask          (lane_mask[16*BYTE +: 16]),
      .errors        (errors[lane*8 +: 8]),
      .ones_even     (ones_even[lane*7 +: 7]),
      .ones_odd      (ones_odd[lane*7 +: 7])
    );
  end

  // WORD POSITIONS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position[0] <= '0;
      position[1] <= '0;
    end else if (clear) begin
      position[0] <= '0;
      position[1] <= '0;
    end else if (active) begin
      if (count0 != 3'd0) position[0] <= position[0] + 3'd1;
      if (count1 != 3'd0) position[1] <= position[1] + 3'd1;
    end
  end

  // NIBBLE AND CHECKED BIT COUNTS
  // Every nibble that has crossed is read before the window ends, so the checked bits follow from
  // the write count: the window's check range up to the last decision received.
  always_comb
    for (int b = 0; b < 2; b++) begin
      logic [7:0] received, last;
      received = {1'b0, (b == 0) ? written0 : written1, 2'b00};
      last     = (received < window_end[b]) ? received : window_end[b];
      checked[7*b +: 7] = (last > check_begin[b]) ? 7'(last - check_begin[b]) : 7'd0;
    end

  assign nibbles = {written1, written0};

  // REQUEST
  // The anchor word (decisions 16 to 31) must lie inside the window. A seeded window that does not
  // reach it fails, and a self-seeded one is then checked by its syndromes alone.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request_kind    <= '0;
      request_seeded  <= 1'b0;
      request_order15 <= 1'b0;
      request_order7  <= 1'b1;
      request_expect  <= '0;
      request_anchor  <= '0;
      request_watch   <= '0;
    end else if (state == IDLE && start) begin
      request_kind    <= kind;
      request_seeded  <= seeded;
      request_order15 <= order15 && kind != 2'd1;
      request_order7  <= !order15 && kind != 2'd1;
      request_expect  <= expect_nibbles;
      for (int b = 0; b < 2; b++) begin
        request_anchor[b] <= reaches_anchor(b == 0 ? window_start0 : window_start1, window_length);
        request_watch[b]  <= (kind == 2'd0) && (window_length != 7'd0) &&
                             (seeded || reaches_anchor(b == 0 ? window_start0 : window_start1, window_length));
      end
    end
  end

  always_ff @(posedge clk)
    if (state == IDLE && start)
      for (int b = 0; b < 2; b++) begin
        {window_end[b], check_begin[b], syndrome_begin[b]} <=
            request_bounds(b == 0 ? window_start0 : window_start1, window_length, order15, seeded);
        request_offset[b] <= (b == 0) ? window_start0[3:0] : window_start1[3:0];
      end

  // SEQUENCE
  // The FIFOs are held in restart from the end of each window until its gate has been closed for
  // GAP_CYCLES, and a command waits until the write side has been out of reset for a whole cycle.
  // The release then never meets an rck edge, and every burst starts at entry 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      close_cycle  <= '0;
      cycle        <= '0;
      gap          <= 5'(GAP_CYCLES);
      clear        <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fifo_restart <= 1'b1;
      write_live   <= 1'b0;
      fifo_flush   <= 1'b0;
      dram_cmd     <= 2'd0;
      dram_pat     <= 1'b0;
      gate_go      <= 1'b0;
      gate_open0   <= '0;
      gate_close0  <= '0;
      gate_open1   <= '0;
      gate_close1  <= '0;
    end else begin
      done       <= 1'b0;
      clear      <= 1'b0;
      write_live <= !fifo_restart;
      if (state != RUN && gap >= 5'(GAP_CYCLES))
        fifo_restart <= 1'b0;
      if (state == RUN && cycle < {1'b0, close_cycle})
        gap <= '0;
      else if (gap != 5'h1f)
        gap <= gap + 5'd1;

      case (state)
        IDLE: if (start) begin
          busy     <= 1'b1;
          dram_pat <= pattern;
          if (kind[1]) begin
            dram_cmd <= kind;
            state    <= ISSUE;
          end else begin
            gate_open0  <= open_ui0;
            gate_close0 <= close_ui0;
            gate_open1  <= open_ui1;
            gate_close1 <= close_ui1;
            state       <= WAIT_GAP;
          end
        end

        // The next gate must not open within the retimer's late reset after the last close.
        WAIT_GAP: if (gap >= 5'(GAP_CYCLES) && write_live && !fifo_restart) begin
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
          if (request_kind[1]) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            state <= RUN;
          end
        end

        // Once every expected nibble has crossed, or the drain time is up, the FIFOs also hand over
        // a last partial word. The window ends when they are empty, as the checkers take the last
        // word on the same edge.
        RUN: begin
          cycle <= cycle + 8'd1;
          if (complete || cycle >= {1'b0, close_cycle} + 8'(DRAIN_CYCLES))
            fifo_flush <= 1'b1;
          if (((cycle > {1'b0, close_cycle} && complete) || cycle >= {1'b0, close_cycle} + 8'(DRAIN_CYCLES)) &&
              ((drained0 && drained1) || cycle >= {1'b0, close_cycle} + 8'(DRAIN_CYCLES + 4))) begin
            fifo_restart <= 1'b1;
            fifo_flush   <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b1;
            state        <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
