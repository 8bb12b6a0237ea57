// Read FIFO of one byte, written on the falling rck edge and drained into core words four nibbles at a time.
`timescale 1ps/1ps

module rx_fifo #(
    parameter int LANES = 8
) (
    input  logic              rck,
    input  logic [LANES*4-1:0] rx_nib,
    input  logic              clk_core,
    input  logic              rst_n,
    output logic [LANES*16-1:0] word,   // lane l in [l*16 +: 16], nibble k in [4k +: 4]
    output logic [2:0]        count     // nibbles valid in word, from nibble 0
);

  logic [LANES*4-1:0] entry [16];
  logic [4:0] write_bin, write_gray;
  logic [4:0] sync_gray_1, sync_gray_2;
  logic [4:0] sync_bin;
  logic [4:0] read_bin;
  logic [4:0] available;
  logic [2:0] take;

  function automatic logic [4:0] to_gray(input logic [4:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [4:0] from_gray(input logic [4:0] value);
    logic [4:0] result;
    result[4] = value[4];
    for (int i = 3; i >= 0; i--)
      result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // WRITE RESET
  // rck stops while the gate is closed, so the write side takes its reset from a core flop. The
  // flop falls on the first core edge in reset, which also resets a write side that saw no edge.
  logic write_rst_n;

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n)
      write_rst_n <= 1'b0;
    else
      write_rst_n <= 1'b1;
  end

  // WRITE SIDE (rck falling edge)
  always_ff @(negedge rck or negedge write_rst_n) begin
    if (!write_rst_n) begin
      for (int i = 0; i < 16; i++)
        entry[i] <= '0;
      write_bin  <= '0;
      write_gray <= '0;
    end else begin
      entry[write_bin[3:0]] <= rx_nib;
      write_bin  <= write_bin + 5'd1;
      write_gray <= to_gray(write_bin + 5'd1);
    end
  end

  // POINTER CROSSING
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      sync_gray_1 <= '0;
      sync_gray_2 <= '0;
    end else begin
      sync_gray_1 <= write_gray;
      sync_gray_2 <= sync_gray_1;
    end
  end

  assign sync_bin  = from_gray(sync_gray_2);
  assign available = sync_bin - read_bin;
  assign take      = (available > 5'd4) ? 3'd4 : available[2:0];

  // READ SIDE AND 4:16 PACKING
  // Every entry that has crossed is taken at once, so the FIFO never backs up.
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      read_bin <= '0;
      word     <= '0;
      count    <= '0;
    end else begin
      for (int l = 0; l < LANES; l++)
        for (int k = 0; k < 4; k++)
          word[l*16 + 4*k +: 4] <= (k < take) ? entry[read_bin[3:0] + k[3:0]][l*4 +: 4] : 4'd0;
      count    <= take;
      read_bin <= read_bin + {2'd0, take};
    end
  end

endmodule
