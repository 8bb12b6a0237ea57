// 16:4 write stage from core words to clk_tx nibbles for every lane.
`timescale 1ps/1ps

module tx_gearbox #(
    parameter int LANES = 16
) (
    input  logic                clk_tx,
    input  logic                rst_n,
    input  logic [1:0]          phase,
    input  logic [LANES*16-1:0] word,     // core domain, stable for a whole core cycle
    output logic [LANES*4-1:0]  tx_nib
);

  // The word is read from the core domain on every transmit edge, so its four nibbles go out on the transmit
  // edges after the core edge that loads it (phases 1, 2 and 3) and on the next shared edge (phase 0), before
  // that edge replaces it. A holding register would cost 12 flops a lane.
  logic [1:0] nibble;
  logic [LANES*4-1:0] tx_nib_n;

  assign nibble = phase - 2'd1;

  // The flops hold the complement: the library's reset flop gives only an inverted output, so this way
  // the output needs no inverter and the inversion folds into the select.
  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      tx_nib_n <= '1;
    end else begin
      for (int l = 0; l < LANES; l++)
        tx_nib_n[l*4 +: 4] <= ~word[l*16 + 4*nibble +: 4];
    end
  end

  assign tx_nib = ~tx_nib_n;

endmodule
