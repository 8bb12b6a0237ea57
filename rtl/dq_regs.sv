// Register file on the reg_* bus: control, configuration, status and trained codes.
`timescale 1ps/1ps

module dq_regs (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [7:0]    addr,
    input  logic [15:0]   wdata,
    input  logic          wr,
    output logic [15:0]   rdata,

    // control and configuration
    output logic          train_start,   // one-cycle pulse
    output logic          write_enable,
    output logic          write_order15,
    output logic          write_restart, // one-cycle pulse
    output logic [3:0]    tap_scale,
    output logic [9:0]    gate_min,
    output logic [7:0]    delay_min,
    output logic [1:0]    write_post,    // post-cursor tap of each byte's write driver

    // readback
    input  logic [15:0]   status,
    input  logic [15:0]   train_cycles,
    input  logic [5:0]    drv_pu,
    input  logic [5:0]    drv_pd,
    input  logic [23:0]   zq_state_codes,
    input  logic [9:0]    rx_trim,
    input  logic [19:0]   gate_offset,
    input  logic [15:0]   dly_code,
    input  logic [11:0]   vref_base,
    input  logic [7:0]    slip,
    input  logic [47:0]   taps,
    input  logic [383:0]  slc_trim,
    input  logic [511:0]  dfe_errors,
    input  logic [7:0]    dfe_recorded
);

  logic [31:0] record_lane;
  logic [23:0] trim_lane;
  logic [2:0]  tap_lane;
  logic [15:0] record_word;

  // LANE SELECT
  // Lane fields are picked by comparing the address with each lane, which synthesises to far fewer cells
  // than a variable part-select. A tap the sweep has not recorded since the start reads 0.
  always_comb begin
    record_lane = '0;
    trim_lane   = '0;
    tap_lane    = '0;
    for (int l = 0; l < 16; l++) begin
      if (addr[4:1] == 4'(l)) begin
        record_lane = dfe_errors[32*l +: 32];
        trim_lane   = slc_trim[24*l +: 24];
      end
      if (addr[3:0] == 4'(l))
        tap_lane = taps[3*l +: 3];
    end
    record_word = addr[0] ? record_lane[31:16] : record_lane[15:0];
    for (int t = 0; t < 4; t++)
      if (!dfe_recorded[4*addr[0] + t]) record_word[4*t +: 4] = 4'd0;
  end

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_start   <= 1'b0;
      write_enable  <= 1'b0;
      write_order15 <= 1'b0;
      write_restart <= 1'b0;
      tap_scale     <= 4'd4;
      gate_min      <= 10'd96;
      delay_min     <= 8'd0;
      write_post    <= 2'b11;
    end else begin
      train_start   <= wr && addr == 8'h00 && wdata[0];
      write_restart <= wr && addr == 8'h00 && wdata[3];
      if (wr) begin
        case (addr)
          8'h00: begin
            write_enable  <= wdata[1];
            write_order15 <= wdata[2];
          end
          8'h01: tap_scale <= wdata[3:0];
          8'h02: gate_min  <= wdata[9:0];
          8'h03: delay_min <= wdata[7:0];
          8'h0f: write_post <= wdata[1:0];
          default: ;
        endcase
      end
    end
  end

  // READS, one cycle late
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      if (addr[7:5] == 3'b010)
        rdata <= record_word;
      else if (addr[7:5] == 3'b001)
        rdata <= {4'd0, addr[0] ? trim_lane[23:12] : trim_lane[11:0]};
      else if (addr[7:4] == 4'h1)
        rdata <= {13'd0, tap_lane};
      else
        case (addr)
          8'h00:   rdata <= {13'd0, write_order15, write_enable, 1'b0};
          8'h01:   rdata <= {12'd0, tap_scale};
          8'h02:   rdata <= {6'd0, gate_min};
          8'h03:   rdata <= {8'd0, delay_min};
          8'h04:   rdata <= status;
          8'h05:   rdata <= train_cycles;
          8'h06:   rdata <= {4'd0, drv_pu, drv_pd};
          8'h07:   rdata <= {4'd0, zq_state_codes[11:0]};
          8'h08:   rdata <= {4'd0, zq_state_codes[23:12]};
          8'h09:   rdata <= {6'd0, rx_trim};
          8'h0a:   rdata <= {6'd0, gate_offset[9:0]};
          8'h0b:   rdata <= {6'd0, gate_offset[19:10]};
          8'h0c:   rdata <= dly_code;
          8'h0d:   rdata <= {4'd0, vref_base};
          8'h0e:   rdata <= {8'd0, slip};
          8'h0f:   rdata <= {14'd0, write_post};
          default: rdata <= '0;
        endcase
    end
  end

endmodule
