// Clock generators around the DQ controller for the cocotb bench.
`timescale 1ps/1fs

module tb_top;

  // CLOCKS
  // clk_tx rises every 625 ps and clk_core every 2500 ps, on every fourth clk_tx rising edge.
  logic clk_core = 1'b0;
  logic clk_tx = 1'b0;

  initial forever #1250 clk_core = ~clk_core;

  initial begin
    #312.5;
    forever #312.5 clk_tx = ~clk_tx;
  end

  // DRIVEN BY COCOTB
  logic           rst_n = 1'b0;
  logic [7:0]     reg_addr = '0;
  logic [15:0]    reg_wdata = '0;
  logic           reg_wr = 1'b0;
  logic           zq_cmp = 1'b0;
  logic [1:0]     rx_static = '0;
  logic [1:0]     rck = '0;
  logic [16*4-1:0] rx_nib = '0;

  // OBSERVED
  logic [15:0]    reg_rdata;
  logic           train_busy, train_done;
  logic [5:0]     zq_pu, zq_pd;
  logic           zq_phase, zq_swap, zq_clk;
  logic [5:0]     drv_pu, drv_pd;
  logic [16*24-1:0] slc_trim;
  logic [15:0]    slc_cal;
  logic [2*2-1:0] cal_sel;
  logic [16*6-1:0] vref_hi, vref_lo;
  logic [2*8-1:0] dly_code;
  logic [2*5-1:0] rx_trim;
  logic [1:0]     rx_cal;
  logic [2*4-1:0] gate;
  logic [16*4-1:0] tx_nib;
  logic [16*4-1:0] tx_post;
  logic [1:0]     dram_cmd;
  logic           dram_pat;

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

endmodule
