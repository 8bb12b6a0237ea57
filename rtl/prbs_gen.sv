// PRBS-7 or PRBS-15 source giving sixteen bits a core cycle, bit 0 first.
`timescale 1ps/1ps

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,        // restart at seed
    input  logic        enable,      // advance sixteen bits
    input  logic        order15,     // 0: PRBS-7, 1: PRBS-15
    input  logic [14:0] seed,
    output logic [15:0] word         // the last sixteen bits; the write stage sends zeros in their place
                                     // unless the last edge advanced the state and did not load it
);

  logic [14:0] state;
  logic [1:0]  oldest;  // first two bits of the word, already shifted out of the state
  logic [16:0] next7, next15;

  // Output is the state's bit 0, then the state shifts up with the tap sum in bit 0. After sixteen steps
  // the state holds the last fifteen bits of the word in reverse order, so only the first two are stored.
  // The PRBS-7 taps never read bits 14 to 7, which are left to fill with history, so a change of order
  // must come with a restart.
  function automatic logic [16:0] advance(input logic [14:0] current, input logic prbs15);
    logic [14:0] value;
    logic [1:0]  first;
    value = current;
    for (int i = 0; i < 16; i++) begin
      if (i < 2) first[i] = value[0];
      value = {value[13:0], prbs15 ? (value[14] ^ value[13]) : (value[6] ^ value[5])};
    end
    return {value, first};
  endfunction

  assign next7  = advance(state, 1'b0);
  assign next15 = advance(state, 1'b1);

  always_comb
    for (int i = 0; i < 16; i++)
      word[i] = (i < 2) ? oldest[i] : state[16 - i];

  // The state flops hold the complement, which the library's reset flop gives at its output without an
  // inverter.
  logic [14:0] state_n;

  assign state = ~state_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_n <= ~15'd1;
    end else begin
      if (load)
        state_n <= ~(order15 ? seed : {8'd0, seed[6:0]});
      else if (enable)
        state_n <= ~(order15 ? next15[16:2] : next7[16:2]);
    end
  end

  // Storage only: sent only after the same write.
  always_ff @(posedge clk)
    if (enable && !load)
      oldest <= order15 ? next15[1:0] : next7[1:0];

endmodule
