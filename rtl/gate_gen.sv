// Read-gate pattern of both bytes, four UI a clk_tx cycle, counted from the command's core edge.
`timescale 1ps/1ps

module gate_gen (
    input  logic       clk_tx,
    input  logic       rst_n,
    input  logic [1:0] phase,
    input  logic       go,          // core domain, high for the core cycle before T0
    input  logic [9:0] open0,       // UI after T0, byte 0
    input  logic [9:0] close0,
    input  logic [9:0] open1,
    input  logic [9:0] close1,
    output logic [7:0] gate         // byte b in [4b +: 4], bit 0 the earliest UI
);

  logic [7:0]  cycle;
  logic        active;
  logic        start;
  logic [39:0] bound;    // open0, close0, open1, close1
  logic [39:0] bound_q;  // held for the whole window
  logic [3:0]  passed;   // an earlier cycle held the bound's UI
  logic [3:0]  match;
  logic [15:0] reached;  // bound n, UI i of this cycle at or above it in [4n + i]
  logic [7:0]  window;

  // The counter only rises, so a bound lies below the whole cycle once an earlier cycle has held it, and
  // only the bound's own cycle needs its low bits.
  always_comb begin
    start = (phase == 2'd0) && go;
    bound = {close1, open1, close0, open0};
    for (int n = 0; n < 4; n++) begin
      if (start) begin
        match[n] = (bound[10*n + 2 +: 8] == 8'd0);
        for (int i = 0; i < 4; i++)
          reached[4*n + i] = match[n] && 2'(i) >= bound[10*n +: 2];
      end else begin
        match[n] = (cycle == bound_q[10*n + 2 +: 8]);
        for (int i = 0; i < 4; i++)
          reached[4*n + i] = passed[n] || (match[n] && 2'(i) >= bound_q[10*n +: 2]);
      end
    end
  end

  assign window = {reached[11:8] & ~reached[15:12], reached[3:0] & ~reached[7:4]};

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= '0;
      active <= 1'b0;
      gate   <= '0;
      passed <= '0;
    end else if (start) begin
      cycle  <= 8'd1;
      active <= 1'b1;
      gate   <= window;
      passed <= match;
    end else if (active) begin
      cycle  <= cycle + 8'd1;
      active <= (cycle != 8'hff);
      gate   <= window;
      passed <= passed | match;
    end else begin
      gate   <= '0;
    end
  end

  // Storage only: read while active, which is set on the same edge.
  always_ff @(posedge clk_tx)
    if (start)
      bound_q <= bound;

endmodule
