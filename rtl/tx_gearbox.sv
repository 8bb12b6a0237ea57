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

  logic [LANES*12-1:0] rest;

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      rest   <= '0;
      tx_nib <= '0;
    end else begin
      for (int l = 0; l < LANES; l++) begin
        if (phase == 2'd0) begin
          tx_nib[l*4 +: 4] <= word[l*16 +: 4];
          rest[l*12 +: 12] <= word[l*16 + 4 +: 12];
        end else begin
          tx_nib[l*4 +: 4] <= rest[l*12 +: 4];
          rest[l*12 +: 12] <= {4'd0, rest[l*12 + 4 +: 8]};
        end
      end
    end
  end

endmodule
