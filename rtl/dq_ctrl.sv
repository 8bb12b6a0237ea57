// Read and write logic of the two-byte DQ slice with its training sequencer.
`timescale 1ps/1ps

module dq_ctrl (
    input  logic           clk_core,
    input  logic           rst_n,
    input  logic           clk_tx,
    input  logic [7:0]     reg_addr,
    input  logic [15:0]    reg_wdata,
    input  logic           reg_wr,
    output logic [15:0]    reg_rdata,
    output logic           train_busy,
    output logic           train_done,
    output logic [5:0]     zq_pu,
    output logic [5:0]     zq_pd,
    output logic           zq_phase,
    output logic           zq_swap,
    output logic           zq_clk,
    input  logic           zq_cmp,
    output logic [5:0]     drv_pu,
    output logic [5:0]     drv_pd,
    output logic [16*24-1:0] slc_trim,
    output logic [15:0]    slc_cal,
    output logic [2*2-1:0] cal_sel,
    output logic [16*6-1:0] vref_hi,
    output logic [16*6-1:0] vref_lo,
    output logic [2*8-1:0] dly_code,
    output logic [2*5-1:0] rx_trim,
    output logic [1:0]     rx_cal,
    input  logic [1:0]     rx_static,
    output logic [2*4-1:0] gate,
    input  logic [1:0]     rck,
    input  logic [16*4-1:0] rx_nib,
    output logic [16*4-1:0] tx_nib,
    output logic [16*4-1:0] tx_post,
    output logic [1:0]     dram_cmd,
    output logic           dram_pat
);

  localparam int GAP_CYCLES    = 2;  // gate close to the next READ, 5 ns
  localparam int DFE_VREF_STEP = 2;  // VREF trial either side in the DFE sweep

  logic          core_toggle;
  logic [1:0]    phase;
  logic          boot;
  logic          train_start;
  logic          write_enable;
  logic          write_order15;
  logic          write_restart;
  logic [3:0]    tap_scale;
  logic [9:0]    gate_min;
  logic [7:0]    delay_min;
  logic [1:0]    write_post;

  logic          zq_start, zq_abort, zq_busy, zq_done, zq_fail;
  logic [5:0]    zq_pd_code, zq_pu_code;
  logic [23:0]   zq_state_codes;

  logic          burst_start, burst_pattern, burst_order15, burst_seeded, burst_busy, burst_done;
  logic [1:0]    burst_kind;
  logic [9:0]    burst_open0, burst_close0, burst_open1, burst_close1;
  logic [4:0]    burst_expect;
  logic [6:0]    burst_start0, burst_start1, burst_length;
  logic [9:0]    nibbles;
  logic [13:0]   checked;
  logic [127:0]  errors;
  logic [111:0]  ones_even, ones_odd;
  logic          gate_go;
  logic [9:0]    gate_open0, gate_close0, gate_open1, gate_close1;

  logic [127:0]  fifo_word [2];
  logic [2:0]    fifo_count [2];
  logic [4:0]    fifo_written [2];
  logic [1:0]    fifo_drained;
  logic [1:0]    fifo_fresh, fifo_stale;
  logic          fifo_restart, fifo_flush;

  logic [11:0]   vref_base;
  logic [1:0]    vref_trial;
  logic [47:0]   taps;
  logic [19:0]   gate_offset;
  logic [7:0]    slip;
  logic [511:0]  dfe_errors;
  logic [7:0]    dfe_recorded;
  logic [15:0]   status;
  logic [15:0]   train_cycles;
  logic [255:0]  write_word;
  logic          write_valid_next; // the words that the next core edge loads are sent, else zeros

  // CORE TIMING REFERENCE AND START FROM RESET
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      core_toggle <= 1'b0;
      boot        <= 1'b1;
    end else begin
      core_toggle <= ~core_toggle;
      boot        <= 1'b0;
    end
  end

  // RECEIVER STATIC OUTPUT
  // rdqs_rx's raw output is not timed to clk_core, so two core flops take it before the sequencer reads it.
  logic [1:0] rx_static_meta, rx_static_core;
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      rx_static_meta <= '0;
      rx_static_core <= '0;
    end else begin
      rx_static_meta <= rx_static;
      rx_static_core <= rx_static_meta;
    end
  end

  // REGISTERS
  dq_regs u_regs (
    .clk            (clk_core),
    .rst_n          (rst_n),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .wr             (reg_wr),
    .rdata          (reg_rdata),
    .train_start    (train_start),
    .write_enable   (write_enable),
    .write_order15  (write_order15),
    .write_restart  (write_restart),
    .tap_scale      (tap_scale),
    .gate_min       (gate_min),
    .delay_min      (delay_min),
    .write_post     (write_post),
    .status         (status),
    .train_cycles   (train_cycles),
    .drv_pu         (drv_pu),
    .drv_pd         (drv_pd),
    .zq_state_codes (zq_state_codes),
    .rx_trim        (rx_trim),
    .gate_offset    (gate_offset),
    .dly_code       (dly_code),
    .vref_base      (vref_base),
    .slip           (slip),
    .taps           (taps),
    .slc_trim       (slc_trim),
    .dfe_errors     (dfe_errors),
    .dfe_recorded   (dfe_recorded)
  );

  // ZQ
  zq_sar u_zq (
    .clk         (clk_core),
    .rst_n       (rst_n),
    .start       (zq_start),
    .abort       (zq_abort),
    .zq_cmp      (zq_cmp),
    .zq_pu       (zq_pu),
    .zq_pd       (zq_pd),
    .zq_phase    (zq_phase),
    .zq_swap     (zq_swap),
    .zq_clk      (zq_clk),
    .busy        (zq_busy),
    .done        (zq_done),
    .fail        (zq_fail),
    .pd_code     (zq_pd_code),
    .pu_code     (zq_pu_code),
    .state_codes (zq_state_codes),
    .drv_pu      (drv_pu),
    .drv_pd      (drv_pd)
  );

  // SEQUENCER
  dq_train u_train (
    .clk           (clk_core),
    .rst_n         (rst_n),
    .start         (boot | train_start),
    .gate_min      (gate_min),
    .delay_min     (delay_min),
    .zq_start      (zq_start),
    .zq_abort      (zq_abort),
    .zq_busy       (zq_busy),
    .zq_fail       (zq_fail),
    .burst_start   (burst_start),
    .burst_kind    (burst_kind),
    .burst_pattern (burst_pattern),
    .burst_open0   (burst_open0),
    .burst_close0  (burst_close0),
    .burst_open1   (burst_open1),
    .burst_close1  (burst_close1),
    .burst_expect  (burst_expect),
    .burst_order15 (burst_order15),
    .burst_seeded  (burst_seeded),
    .burst_start0  (burst_start0),
    .burst_start1  (burst_start1),
    .burst_length  (burst_length),
    .burst_busy    (burst_busy),
    .burst_done    (burst_done),
    .nibbles       (nibbles),
    .checked       (checked),
    .errors        (errors),
    .ones_even     (ones_even),
    .ones_odd      (ones_odd),
    .rx_static     (rx_static_core),
    .slc_trim      (slc_trim),
    .slc_cal       (slc_cal),
    .cal_sel       (cal_sel),
    .vref_base     (vref_base),
    .vref_trial    (vref_trial),
    .taps          (taps),
    .dly_code      (dly_code),
    .rx_trim       (rx_trim),
    .rx_cal        (rx_cal),
    .gate_offset   (gate_offset),
    .slip          (slip),
    .dfe_errors    (dfe_errors),
    .dfe_recorded  (dfe_recorded),
    .status        (status),
    .train_cycles  (train_cycles),
    .busy          (train_busy),
    .done          (train_done)
  );

  // READS
  burst_engine #(
    .GAP_CYCLES (GAP_CYCLES)
  ) u_burst (
    .clk            (clk_core),
    .rst_n          (rst_n),
    .start          (burst_start),
    .kind           (burst_kind),
    .pattern        (burst_pattern),
    .open_ui0       (burst_open0),
    .close_ui0      (burst_close0),
    .open_ui1       (burst_open1),
    .close_ui1      (burst_close1),
    .expect_nibbles (burst_expect),
    .order15        (burst_order15),
    .seeded         (burst_seeded),
    .window_start0  (burst_start0),
    .window_start1  (burst_start1),
    .window_length  (burst_length),
    .word0          (fifo_word[0]),
    .count0         (fifo_count[0]),
    .fresh0         (fifo_fresh[0]),
    .stale0         (fifo_stale[0]),
    .written0       (fifo_written[0]),
    .drained0       (fifo_drained[0]),
    .word1          (fifo_word[1]),
    .count1         (fifo_count[1]),
    .fresh1         (fifo_fresh[1]),
    .stale1         (fifo_stale[1]),
    .written1       (fifo_written[1]),
    .drained1       (fifo_drained[1]),
    .fifo_restart   (fifo_restart),
    .fifo_flush     (fifo_flush),
    .busy           (burst_busy),
    .done           (burst_done),
    .dram_cmd       (dram_cmd),
    .dram_pat       (dram_pat),
    .gate_go        (gate_go),
    .gate_open0     (gate_open0),
    .gate_close0    (gate_close0),
    .gate_open1     (gate_open1),
    .gate_close1    (gate_close1),
    .nibbles        (nibbles),
    .checked        (checked),
    .errors         (errors),
    .ones_even      (ones_even),
    .ones_odd       (ones_odd)
  );

  for (genvar b = 0; b < 2; b++) begin : g_byte
    rx_fifo #(
      .LANES (8)
    ) u_fifo (
      .rck      (rck[b]),
      .rx_nib   (rx_nib[32*b +: 32]),
      .clk_core (clk_core),
      .rst_n    (rst_n),
      .restart  (fifo_restart),
      .flush    (fifo_flush),
      .word     (fifo_word[b]),
      .count    (fifo_count[b]),
      .fresh    (fifo_fresh[b]),
      .stale    (fifo_stale[b]),
      .written  (fifo_written[b]),
      .drained  (fifo_drained[b])
    );
  end

  // THRESHOLDS
  // Each lane's pair sits k steps a tap either side of its byte's VREF, signed about tap 2. The tap count is
  // multiplied in each lane and added to the byte's level at tap 0, which is cheaper than selecting a
  // product for every lane.
  logic signed [9:0] tap_zero_high [2];  // byte centre at tap 0, high and low slicer
  logic signed [9:0] tap_zero_low [2];
  logic [6:0]        tap_product [16];
  logic signed [9:0] high [16];
  logic signed [9:0] low [16];
  logic [95:0]       vref_hi_next, vref_lo_next;

  always_comb begin
    for (int b = 0; b < 2; b++) begin
      tap_zero_high[b] = $signed({4'd0, vref_base[6*b +: 6]}) + ($signed({8'd0, vref_trial}) - 10'sd1) * 10'(DFE_VREF_STEP) -
                         $signed({5'd0, tap_scale, 1'b0});
      tap_zero_low[b]  = $signed({4'd0, vref_base[6*b +: 6]}) + ($signed({8'd0, vref_trial}) - 10'sd1) * 10'(DFE_VREF_STEP) +
                         $signed({5'd0, tap_scale, 1'b0});
    end
    for (int l = 0; l < 16; l++) begin
      tap_product[l] = 7'(tap_scale) * 7'(taps[3*l +: 3]);
      high[l] = tap_zero_high[l / 8] + $signed({3'd0, tap_product[l]});
      low[l]  = tap_zero_low[l / 8] - $signed({3'd0, tap_product[l]});
      vref_hi_next[6*l +: 6] = (high[l] < 0) ? 6'd0 : (high[l] > 63) ? 6'd63 : 6'(high[l]);
      vref_lo_next[6*l +: 6] = (low[l] < 0) ? 6'd0 : (low[l] > 63) ? 6'd63 : 6'(low[l]);
    end
  end

  // The flops hold the complement, which the library's reset flop gives at its output without an inverter.
  logic [95:0] vref_hi_n, vref_lo_n;

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      vref_hi_n <= ~{16{6'd24}};
      vref_lo_n <= ~{16{6'd24}};
    end else begin
      vref_hi_n <= ~vref_hi_next;
      vref_lo_n <= ~vref_lo_next;
    end
  end

  assign vref_hi = ~vref_hi_n;
  assign vref_lo = ~vref_lo_n;

  // WRITE PATTERN AND 16:4 STAGE
  for (genvar l = 0; l < 16; l++) begin : g_write
    localparam logic [15:0] PRBS15_SEED = 16'h1D2B + 16'h0101 * l;
    localparam logic [14:0] PRBS7_SEED  = 15'(l + 1);

    prbs_gen u_prbs (
      .clk     (clk_core),
      .rst_n   (rst_n),
      .load    (write_restart),
      .enable  (write_enable),
      .order15 (write_order15),
      .seed    (write_order15 ? PRBS15_SEED[14:0] : PRBS7_SEED),
      .word    (write_word[16*l +: 16])
    );
  end

  // A word is sent after a cycle that advanced it and did not restart it. The gearbox holds this in its own
  // clk_tx flop from the edge that meets the core edge loading the word.
  assign write_valid_next = write_enable && !write_restart;

  tx_phase u_phase (
    .clk_tx      (clk_tx),
    .rst_n       (rst_n),
    .core_toggle (core_toggle),
    .phase       (phase)
  );

  tx_gearbox #(
    .LANES (16)
  ) u_gearbox (
    .clk_tx  (clk_tx),
    .rst_n   (rst_n),
    .phase   (phase),
    .word    (write_word),
    .valid_next (write_valid_next),
    .post_en ({{8{write_post[1]}}, {8{write_post[0]}}}),
    .tx_nib  (tx_nib),
    .tx_post (tx_post)
  );

  // READ GATE
  gate_gen u_gate (
    .clk_tx (clk_tx),
    .rst_n  (rst_n),
    .phase  (phase),
    .go     (gate_go),
    .open0  (gate_open0),
    .close0 (gate_close0),
    .open1  (gate_open1),
    .close1 (gate_close1),
    .gate   (gate)
  );

endmodule
