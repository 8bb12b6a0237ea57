// 16:4 write stage from core words to clk_tx nibbles for every lane.
`timescale 1ps/1ps

module tx_gearbox #(
    parameter int LANES = 16
) (
    input  logic                clk_tx,
    input  logic                rst_n,
    input  logic [1:0]          phase,
    input  logic [LANES*16-1:0] word,     // core domain, stable for a whole core cycle
    input  logic                valid_next, // core domain, the word that the next core edge loads is sent
    input  logic [LANES-1:0]    post_en,  // core domain, static
    output logic [LANES*4-1:0]  tx_nib,
    output logic [LANES*4-1:0]  tx_post   // post-cursor stream for the tap leg
);

  // The word is read from the core domain on every transmit edge, so its four nibbles go out on the transmit
  // edges after the core edge that loads it (phases 1, 2 and 3) and on the next shared edge (phase 0), before
  // that edge replaces it. A holding register would cost 12 flops a lane.
  logic [1:0] nibble;
  logic [3:0] take;   // one-hot nibble of the word, none while zeros are sent
  logic [LANES*4-1:0] tx_nib_n;
  logic [LANES*4-1:0] nib_next;   // the nibble that the next edge sends

  assign nibble = phase - 2'd1;

  // The core edge that loads a word meets the clk_tx edge of phase 0, so that edge takes the word's valid from
  // the core's next-state logic and holds it for the word's four nibbles. The core path then has a whole core
  // cycle (a multicycle path in the SDC), and the selects start from a clk_tx flop: a core flop fanned out to
  // every lane's select had a quarter cycle less the two trees' skew (-8.5 ps at slow after routing).
  logic valid_tx;

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n)
      valid_tx <= 1'b0;
    else if (phase == 2'd0)
      valid_tx <= valid_next;
  end

  // Valid gates the four selects here rather than every bit of every word.
  always_comb
    for (int k = 0; k < 4; k++)
      take[k] = valid_tx && nibble == 2'(k);

  always_comb
    for (int l = 0; l < LANES; l++)
      nib_next[l*4 +: 4] = ({4{take[0]}} & word[l*16 +: 4]) | ({4{take[1]}} & word[l*16 + 4 +: 4]) |
                           ({4{take[2]}} & word[l*16 + 8 +: 4]) | ({4{take[3]}} & word[l*16 + 12 +: 4]);

  // The flops hold the complement, because the library's reset flop has only an inverted output. The port
  // then needs no inverter, and the inversion folds into the select.
  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      tx_nib_n <= '1;
    end else begin
      tx_nib_n <= ~nib_next;
    end
  end

  assign tx_nib = ~tx_nib_n;

  // POST-CURSOR STREAM
  // Bit k carries bit k-1 of the next nibble inverted, and bit 0 carries bit 3 of the nibble now at the port.
  // With the tap off the stream repeats the nibble, so the tap leg drives main data and the driver stays at
  // 40 ohm. The enable is a static register of the core domain.
  logic [LANES*4-1:0] tx_post_n;

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      tx_post_n <= '1;
    end else begin
      for (int l = 0; l < LANES; l++)
        tx_post_n[l*4 +: 4] <= post_en[l] ? {nib_next[l*4 +: 3], tx_nib[l*4 + 3]} : ~nib_next[l*4 +: 4];
    end
  end

  assign tx_post = ~tx_post_n;

endmodule
