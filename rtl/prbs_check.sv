// PRBS-7 or PRBS-15 checker for one lane, self-seeded or seeded from a known state.
`timescale 1ps/1ps

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,       // start of a burst
    input  logic        order15,
    input  logic        seeded,      // 1: start from seed, 0: take the first bits as the state
    input  logic [14:0] seed,
    input  logic [15:0] data,        // bit 0 earliest
    input  logic [15:0] seed_mask,   // bits shifted into the state as received
    input  logic [15:0] check_mask,  // bits compared with the prediction
    output logic [7:0]  errors       // saturating count since clear
);

  logic [14:0] history;
  logic [14:0] start_history;
  logic [14:0] next_history;
  logic [4:0]  burst_errors;
  logic [8:0]  sum;

  // The history holds the last received or predicted bits, newest in bit 0. To start from a
  // seed, the history is set one step before the seed so that its first prediction is seed[0].
  function automatic logic [14:0] history_before(input logic [14:0] start_state, input logic prbs15,
                                                 input logic use_seed);
    if (!use_seed)
      return '0;
    if (prbs15)
      return {start_state[0] ^ start_state[14], start_state[14:1]};
    return {8'd0, start_state[0] ^ start_state[6], start_state[6:1]};
  endfunction

  function automatic logic [19:0] consume(input logic [14:0] current, input logic prbs15,
                                          input logic [15:0] bits, input logic [15:0] take,
                                          input logic [15:0] compare);
    logic [14:0] value;
    logic [4:0]  count;
    logic        expected;
    value = current;
    count = '0;
    for (int i = 0; i < 16; i++) begin
      expected = prbs15 ? (value[14] ^ value[13]) : (value[6] ^ value[5]);
      if (take[i]) begin
        value = {value[13:0], bits[i]};
      end else if (compare[i]) begin
        // an all-zero state is no PRBS state, so a stuck-low stream counts as errors
        if (bits[i] != expected || (prbs15 ? value == 15'd0 : value[6:0] == 7'd0))
          count = count + 5'd1;
        value = {value[13:0], expected};
      end
    end
    return {value, count};
  endfunction

  assign start_history = history_before(seed, order15, seeded);
  assign {next_history, burst_errors} = consume(history, order15, data, seed_mask, check_mask);

  assign sum = {1'b0, errors} + {4'd0, burst_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else if (clear) begin
      history <= start_history;
      errors  <= '0;
    end else begin
      history <= next_history;
      errors  <= sum[8] ? 8'hff : sum[7:0];
    end
  end

endmodule
