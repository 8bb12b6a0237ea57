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

  logic [7:0] cycle;
  logic       active;
  logic [9:0] open0_q, close0_q, open1_q, close1_q;  // held for the whole window

  function automatic logic [3:0] window(input logic [7:0] cycle_index, input logic [9:0] open_ui,
                                        input logic [9:0] close_ui);
    logic [9:0] ui;
    logic [3:0] bits;
    for (int i = 0; i < 4; i++) begin
      ui = {cycle_index, 2'(i)};
      bits[i] = (ui >= open_ui) && (ui < close_ui);
    end
    return bits;
  endfunction

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      cycle    <= '0;
      active   <= 1'b0;
      gate     <= '0;
      open0_q  <= '0;
      close0_q <= '0;
      open1_q  <= '0;
      close1_q <= '0;
    end else if (phase == 2'd0 && go) begin
      cycle    <= 8'd1;
      active   <= 1'b1;
      gate     <= {window(8'd0, open1, close1), window(8'd0, open0, close0)};
      open0_q  <= open0;
      close0_q <= close0;
      open1_q  <= open1;
      close1_q <= close1;
    end else if (active) begin
      cycle  <= cycle + 8'd1;
      active <= (cycle != 8'hff);
      gate   <= {window(cycle, open1_q, close1_q), window(cycle, open0_q, close0_q)};
    end else begin
      gate   <= '0;
    end
  end

endmodule
