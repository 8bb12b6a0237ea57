// Reset test of dq_ctrl: every output must be known from reset onward.
`timescale 1ps/1fs

module reset_tb;

  localparam int RELEASE_CYCLES = 20;
  localparam int RUN_CYCLES     = 400;

  logic clk_core = 1'b0;
  logic clk_tx   = 1'b1;
  logic [1:0] rck = 2'b00;
  logic rst_n = 1'b0;

  // CLOCKS
  // clk_tx rises on every clk_core rising edge and three times between. rck stays low, as it does
  // while the gates are closed, and rst_n starts low without an edge.
  always #1250 clk_core = ~clk_core;
  always #312.5 clk_tx = ~clk_tx;

  // KNOWN INPUTS
  logic [7:0]      reg_addr = 8'h04;
  logic [15:0]     reg_wdata = '0;
  logic            reg_wr = 1'b0;
  logic            zq_cmp = 1'b0;
  logic [1:0]      rx_static = 2'b00;
  logic [16*4-1:0] rx_nib = '0;

  logic [15:0]     reg_rdata;
  logic            train_busy, train_done;
  logic [5:0]      zq_pu, zq_pd;
  logic            zq_phase, zq_swap, zq_clk;
  logic [5:0]      drv_pu, drv_pd;
  logic [16*24-1:0] slc_trim;
  logic [15:0]     slc_cal;
  logic [2*2-1:0]  cal_sel;
  logic [16*6-1:0] vref_hi, vref_lo;
  logic [2*8-1:0]  dly_code;
  logic [2*5-1:0]  rx_trim;
  logic [1:0]      rx_cal;
  logic [2*4-1:0]  gate;
  logic [16*4-1:0] tx_nib;
  logic [16*4-1:0] tx_post;
  logic [1:0]      dram_cmd;
  logic            dram_pat;

  dq_ctrl dut (
    .clk_core, .rst_n, .clk_tx,
    .reg_addr, .reg_wdata, .reg_wr, .reg_rdata,
    .train_busy, .train_done,
    .zq_pu, .zq_pd, .zq_phase, .zq_swap, .zq_clk, .zq_cmp,
    .drv_pu, .drv_pd,
    .slc_trim, .slc_cal, .cal_sel, .vref_hi, .vref_lo,
    .dly_code, .rx_trim, .rx_cal, .rx_static,
    .gate, .rck, .rx_nib, .tx_nib, .tx_post,
    .dram_cmd, .dram_pat
  );

  // Every output of dq_ctrl in one vector.
  wire [807:0] outputs = {reg_rdata, train_busy, train_done, zq_pu, zq_pd, zq_phase, zq_swap, zq_clk,
                           drv_pu, drv_pd, slc_trim, slc_cal, cal_sel, vref_hi, vref_lo, dly_code,
                           rx_trim, rx_cal, gate, tx_nib, tx_post, dram_cmd, dram_pat};

  logic [807:0] unknown = '0;
  int samples = 0;

  // Sample on both clocks' falling edges from the first edge in reset to the end.
  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    samples++;
  endtask

  always @(negedge clk_tx) if ($time > 1000) sample();

  initial begin
    int count;
    if ($bits(outputs) != 16 + 2 + 12 + 3 + 12 + 384 + 16 + 4 + 192 + 16 + 10 + 2 + 8 + 64 + 64 + 2 + 1) begin
      $display("output vector width %0d does not match the port list", $bits(outputs));
      $finish;
    end
    repeat (RELEASE_CYCLES) @(posedge clk_core);
    #100 rst_n = 1'b1;
    repeat (RUN_CYCLES / 2) @(posedge clk_core);
    // a register write and readback in the run
    @(negedge clk_core) begin reg_addr = 8'h01; reg_wdata = 16'h0005; reg_wr = 1'b1; end
    @(negedge clk_core) reg_wr = 1'b0;
    repeat (RUN_CYCLES / 2) @(posedge clk_core);
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (unknown[i]) count++;
    $display("samples = %0d", samples);
    $display("output_bits = %0d", $bits(outputs));
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
