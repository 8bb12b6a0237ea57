// Position of each clk_tx cycle within the core cycle, found from a core-domain toggle.
`timescale 1ps/1ps

module tx_phase (
    input  logic       clk_tx,
    input  logic       rst_n,
    input  logic       core_toggle,  // flips on every core rising edge
    output logic [1:0] phase         // 0 on the clk_tx edge that coincides with a core edge
);

  logic toggle_seen;

  // The first clk_tx edge after a core edge sees the new toggle value, so it is phase 1.
  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      phase       <= 2'd0;
    end else begin
      toggle_seen <= core_toggle;
      phase       <= (core_toggle != toggle_seen) ? 2'd2 : phase + 2'd1;
    end
  end

endmodule
