// Checker cases on the read path: the burst engine and both read FIFOs driven from a vector file.
`timescale 1ps/1fs

module checker_tb;

  localparam int DECISIONS = 80;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #1250 clk = ~clk;

  // REQUEST AND READ PATH
  logic         start = 1'b0;
  logic [1:0]   kind = '0;
  logic         order15 = 1'b0;
  logic         seeded = 1'b0;
  logic [6:0]   window_start0 = '0, window_start1 = '0, window_length = '0;
  logic [4:0]   expect_nibbles = '0;

  logic [1:0]   rck = '0;
  logic [63:0]  rx_nib = '0;
  logic [127:0] fifo_word [2];
  logic [2:0]   fifo_count [2];
  logic [4:0]   fifo_written [2];
  logic [1:0]   fifo_drained;
  logic [1:0]   fifo_fresh, fifo_stale;
  logic         fifo_restart, fifo_flush;

  logic         busy, done, dram_pat, gate_go;
  logic [1:0]   dram_cmd;
  logic [9:0]   gate_open0, gate_close0, gate_open1, gate_close1;
  logic [9:0]   nibbles;
  logic [13:0]  checked;
  logic [127:0] errors;
  logic [111:0] ones_even, ones_odd;

  for (genvar b = 0; b < 2; b++) begin : g_byte
    rx_fifo #(.LANES (8)) u_fifo (
      .rck (rck[b]), .rx_nib (rx_nib[32*b +: 32]), .clk_core (clk), .rst_n (rst_n), .restart (fifo_restart),
      .flush (fifo_flush), .word (fifo_word[b]), .count (fifo_count[b]), .fresh (fifo_fresh[b]),
      .stale (fifo_stale[b]), .written (fifo_written[b]),
      .drained (fifo_drained[b])
    );
  end

  burst_engine u_burst (
    .clk (clk), .rst_n (rst_n), .start (start), .kind (kind), .pattern (1'b0),
    .open_ui0 (10'd0), .close_ui0 (10'd160), .open_ui1 (10'd0), .close_ui1 (10'd160),
    .expect_nibbles (expect_nibbles), .order15 (order15), .seeded (seeded),
    .window_start0 (window_start0), .window_start1 (window_start1), .window_length (window_length),
    .word0 (fifo_word[0]), .count0 (fifo_count[0]), .fresh0 (fifo_fresh[0]), .stale0 (fifo_stale[0]),
    .written0 (fifo_written[0]), .drained0 (fifo_drained[0]),
    .word1 (fifo_word[1]), .count1 (fifo_count[1]), .fresh1 (fifo_fresh[1]), .stale1 (fifo_stale[1]),
    .written1 (fifo_written[1]), .drained1 (fifo_drained[1]),
    .fifo_restart (fifo_restart), .fifo_flush (fifo_flush), .busy (busy), .done (done),
    .dram_cmd (dram_cmd), .dram_pat (dram_pat), .gate_go (gate_go), .gate_open0 (gate_open0),
    .gate_close0 (gate_close0), .gate_open1 (gate_open1), .gate_close1 (gate_close1),
    .nibbles (nibbles), .checked (checked), .errors (errors), .ones_even (ones_even), .ones_odd (ones_odd)
  );

  // STROBE AND DATA
  // Both bytes take the same nibbles timing: each nibble stable at its falling rck edge.
  logic [DECISIONS-1:0] lane_bits [16];

  task automatic deliver(input int count, input real phase_ps);
    #(phase_ps);
    for (int n = 0; n < count; n++) begin
      for (int l = 0; l < 16; l++)
        rx_nib[4*l +: 4] = lane_bits[l][4*n +: 4];
      rck = 2'b11;
      #312.5 rck = 2'b00;
      #312.5;
    end
  endtask

  // CASES
  // A line: name, kind, order, seeded, start of each byte, length, expected and sent nibbles, rck phase
  // in ps, then each lane's decisions in hex with decision 0 in bit 0.
  initial begin
    int file, cases;
    string name;

    file = $fopen("checker_vectors.txt", "r");
    if (file == 0) begin
      $display("FAIL no vector file");
      $finish;
    end
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    cases = 0;
    while (!$feof(file)) begin
      int read_kind, read_order, read_seeded, first0, first1, length, expected, sent, fields;
      real phase;
      fields = $fscanf(file, "%s %d %d %d %d %d %d %d %d %f", name, read_kind, read_order, read_seeded, first0,
                       first1, length, expected, sent, phase);
      if (fields <= 0)
        break;
      if (fields != 10) begin
        $display("FAIL unreadable case line after %0d cases", cases);
        $finish;
      end
      for (int l = 0; l < 16; l++)
        if ($fscanf(file, "%h", lane_bits[l]) != 1) begin
          $display("FAIL unreadable lane %0d of %s", l, name);
          $finish;
        end

      @(negedge clk);
      start          = 1'b1;
      kind           = 2'(read_kind);
      order15        = (read_order == 15);
      seeded         = read_seeded[0];
      window_start0  = 7'(first0);
      window_start1  = 7'(first1);
      window_length  = 7'(length);
      expect_nibbles = 5'(expected);
      @(negedge clk) start = 1'b0;

      @(posedge gate_go);
      repeat (3) @(posedge clk);
      deliver(sent, phase);
      fork
        @(posedge done);
        begin
          repeat (100) @(posedge clk);
          $display("FAIL %s: no done", name);
          $finish;
        end
      join_any
      disable fork;
      @(negedge clk);

      $write("result %s nibbles %0d %0d checked %0d %0d errors", name, nibbles[4:0], nibbles[9:5], checked[6:0],
             checked[13:7]);
      for (int l = 0; l < 16; l++)
        $write(" %0d", errors[8*l +: 8]);
      $write(" even");
      for (int l = 0; l < 16; l++)
        $write(" %0d", ones_even[7*l +: 7]);
      $write(" odd");
      for (int l = 0; l < 16; l++)
        $write(" %0d", ones_odd[7*l +: 7]);
      $write("\n");
      cases++;
      repeat (4) @(posedge clk);
    end
    $fclose(file);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
