// PRBS-7 or PRBS-15 source giving sixteen bits a core cycle, bit 0 first.
`timescale 1ps/1ps

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,        // restart at seed
    input  logic        enable,      // advance sixteen bits, else send zeros
    input  logic        order15,     // 0: PRBS-7, 1: PRBS-15
    input  logic [14:0] seed,
    output logic [15:0] word
);

  logic [14:0] state;
  logic [14:0] next_state;
  logic [15:0] next_word;

  // Output is the state's bit 0, then the state shifts up with the tap sum in bit 0.
  function automatic logic [30:0] advance(input logic [14:0] current, input logic prbs15);
    logic [14:0] value;
    logic [15:0] bits;
    value = current;
    for (int i = 0; i < 16; i++) begin
      bits[i] = value[0];
      value = {value[13:0], prbs15 ? (value[14] ^ value[13]) : (value[6] ^ value[5])};
    end
    if (!prbs15)
      value[14:7] = '0;
    return {value, bits};
  endfunction

  assign {next_state, next_word} = advance(state, order15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 15'd1;
      word  <= '0;
    end else if (load) begin
      state <= order15 ? seed : {8'd0, seed[6:0]};
      word  <= '0;
    end else if (enable) begin
      state <= next_state;
      word  <= next_word;
    end else begin
      word  <= '0;
    end
  end

endmodule
