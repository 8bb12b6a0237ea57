// Read FIFO of one byte, written on the falling rck edge and read into core words of four aligned nibbles.
`timescale 1ps/1ps

module rx_fifo #(
    parameter int LANES = 8
) (
    input  logic              rck,
    input  logic [LANES*4-1:0] rx_nib,
    input  logic              clk_core,
    input  logic              rst_n,
    input  logic              restart,   // hold both sides empty, released only while rck is stopped
    input  logic              flush,     // take a last partial word
    output logic [LANES*16-1:0] word,    // lane l in [l*16 +: 16], nibble k in [4k +: 4]
    output logic [2:0]        count,     // nibbles valid in word, from nibble 0
    output logic              fresh,     // word was read on this edge, count is not zero
    output logic              stale,     // the complement of fresh, from its own flop
    output logic [4:0]        written,   // nibbles since the restart, as synchronised
    output logic              drained    // every synchronised nibble has been read
);

  logic [LANES*4-1:0] entry [16];
  logic [4:0] write_bin, write_gray;
  logic [4:0] sync_gray_1, sync_gray_2;
  logic [4:0] read_bin;
  logic [4:0] available;
  logic [2:0] take;
  logic [3:0] read_word;                 // one-hot word at the read pointer, from read_bin[3:2]
  logic [LANES*4-1:0] picked [4];        // its four nibbles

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
  // rck stops while the gate is closed, so the write side takes its reset from a core flop. The flop
  // also holds it through a restart, which the burst engine releases with the gate closed and at least
  // one core cycle before the next command, so the release never meets an rck edge.
  logic write_rst_n;

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n)
      write_rst_n <= 1'b0;
    else
      write_rst_n <= !restart;
  end

  // WRITE SIDE (rck falling edge)
  // The entry written next and the entries held are kept in two one-hot rings rather than decoded from
  // the pointer. Synthesis then sees two independent selects and maps each entry bit to one AND-OR
  // cell, where a mux would take two cells in a library without an enable flop. Each ring is read as
  // the complement of the other, which the reset flops give at their QN output without an inverter.
  logic [15:0] load, keep;

  for (genvar e = 0; e < 16; e++) begin : g_entry
    always_ff @(negedge rck)
      entry[e] <= ({LANES*4{!keep[e]}} & rx_nib) | ({LANES*4{!load[e]}} & entry[e]);
  end

  always_ff @(negedge rck or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_bin  <= '0;
      write_gray <= '0;
      load       <= 16'h0001;
      keep       <= 16'hfffe;
    end else begin
      write_bin  <= write_bin + 5'd1;
      write_gray <= to_gray(write_bin + 5'd1);
      load       <= ~{keep[14:0], keep[15]};
      keep       <= ~{load[14:0], load[15]};
    end
  end

  // POINTER CROSSING
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      sync_gray_1 <= '0;
      sync_gray_2 <= '0;
    end else if (restart) begin
      sync_gray_1 <= '0;
      sync_gray_2 <= '0;
    end else begin
      sync_gray_1 <= write_gray;
      sync_gray_2 <= sync_gray_1;
    end
  end

  assign written   = from_gray(sync_gray_2);
  assign available = written - read_bin;
  assign drained   = (available == 5'd0);
  assign take      = (available >= 5'd4) ? 3'd4 : flush ? available[2:0] : 3'd0;

  // READ SIDE
  // A burst starts at entry 0, so a word is always entries 4w to 4w + 3. Whole words are read as
  // soon as they have crossed, which keeps an 18-nibble read inside the 16 entries.
  // The word pointer is also kept decoded in its own flops, so that the choice below is an AND-OR of
  // flop outputs that synthesis cannot fold into every bit.
  logic [4:0] read_next;

  assign read_next = read_bin + {2'd0, take};

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      read_bin  <= '0;
      read_word <= 4'b0001;
      count     <= '0;
      fresh     <= 1'b0;
      stale     <= 1'b1;
    end else if (restart) begin
      read_bin  <= '0;
      read_word <= 4'b0001;
      count     <= '0;
      fresh     <= 1'b0;
      stale     <= 1'b1;
    end else begin
      read_bin <= read_next;
      for (int w = 0; w < 4; w++)
        read_word[w] <= (read_next[3:2] == 2'(w));
      count    <= take;
      fresh    <= (take != 3'd0);
      stale    <= (take == 3'd0);
    end
  end

  always_comb begin
    for (int k = 0; k < 4; k++)
      picked[k] = ({LANES*4{read_word[0]}} & entry[k]) | ({LANES*4{read_word[1]}} & entry[4 + k]) |
                  ({LANES*4{read_word[2]}} & entry[8 + k]) | ({LANES*4{read_word[3]}} & entry[12 + k]);
  end

  // The word takes the choice on every edge, also while no word is due, so it has no hold. A word
  // taken while its entries are still being written is never used, because its users ignore the
  // word unless fresh and the checkers keep what they need of the last word themselves.
  always_ff @(posedge clk_core)
    for (int l = 0; l < LANES; l++)
      for (int k = 0; k < 4; k++)
        word[l*16 + 4*k +: 4] <= picked[k][l*4 +: 4];

endmodule
