// Unit checks of the PRBS, the read FIFO, the ZQ SAR and the 16:4 and gate stages.
`timescale 1ps/1fs

module rtl_units_tb;

  int failures = 0;
  int checks = 0;

  task automatic expect_equal(input string what, input longint got, input longint want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d", what, got, want);
    end
  endtask

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #1250 clk = ~clk;

  // PRBS GENERATOR AGAINST THE DRAM BENCH
  // Each line of the vector file: order, lane, then 64 bits in hex with the bench's first bit in bit 0.
  logic        gen_load, gen_enable, gen_order15;
  logic [14:0] gen_seed;
  logic [15:0] gen_word;
  logic [63:0] reference [6];
  logic [7:0]  reference_order [6];
  logic [7:0]  reference_lane [6];

  prbs_gen u_gen (
    .clk (clk), .rst_n (rst_n), .load (gen_load), .enable (gen_enable), .order15 (gen_order15),
    .seed (gen_seed), .word (gen_word)
  );

  function automatic logic [14:0] seed_of(input int order, input int lane);
    logic [15:0] value;
    value = 16'h1D2B + 16'h0101 * lane[15:0];
    return (order == 15) ? value[14:0] : 15'(lane + 1);
  endfunction

  task automatic run_generator(input int index, output logic [63:0] bits);
    @(negedge clk);
    gen_order15 = (reference_order[index] == 15);
    gen_seed    = seed_of(reference_order[index], reference_lane[index]);
    gen_load    = 1'b1;
    @(negedge clk);
    gen_load   = 1'b0;
    gen_enable = 1'b1;
    for (int w = 0; w < 4; w++) begin
      @(negedge clk);
      bits[16*w +: 16] = gen_word;
    end
    gen_enable = 1'b0;
  endtask

  // CHECKER
  logic        check_clear, check_order15, check_seeded, check_ones, check_watch, check_anchor;
  logic [6:0]  check_reference;
  logic [15:0] check_data, check_mask;
  logic        check_order7;
  logic [7:0]  check_errors;
  logic [6:0]  check_even, check_odd;

  prbs_check u_check (
    .clk (clk), .clear (check_clear), .order15 (check_order15), .order7 (check_order7),
    .seeded (check_seeded), .ones (check_ones), .watch (check_watch), .anchor (check_anchor),
    .reference (check_reference), .data (check_data), .fresh (1'b1), .stale (1'b0), .mask (check_mask),
    .errors (check_errors), .ones_even (check_even), .ones_odd (check_odd)
  );

  // Feeds 64 decisions a word at a time as the burst engine does, for a window from `first` to 63.
  // Syndromes count from the first bit whose taps lie in the window; in ones mode every bit counts.
  // A seeded window's reference is the lane's sequence from its seed at decisions 16 to 22.
  task automatic run_checker(input int index, input logic [63:0] bits, input logic seeded, input int first,
                             input logic ones, output int errors);
    int order;
    order = reference_order[index];
    @(negedge clk);
    check_order15 = !ones && (order == 15);
    check_order7  = !ones && (order == 7);
    check_seeded  = seeded;
    check_ones    = ones;
    check_watch   = !ones;
    check_reference = reference[index][16 - first +: 7];
    check_clear   = 1'b1;
    @(negedge clk);
    check_clear = 1'b0;
    for (int w = 0; w < 4; w++) begin
      check_data   = bits[16*w +: 16];
      check_anchor = !ones && (w == 1);
      for (int i = 0; i < 16; i++)
        check_mask[i] = ones || (16*w + i >= first + order);
      @(negedge clk);
    end
    check_anchor = 1'b0;
    check_mask   = '0;
    @(negedge clk);
    errors = check_errors;
  endtask

  function automatic int ones_in(input logic [63:0] bits, input int parity);
    int total;
    total = 0;
    for (int i = parity; i < 64; i += 2)
      total += bits[i];
    return total;
  endfunction

  // READ FIFO ACROSS CLOCKS
  logic        rck = 1'b0;
  logic [31:0] fifo_nib = '0;
  logic        fifo_restart = 1'b0;
  logic        fifo_flush = 1'b0;
  logic [127:0] fifo_word;
  logic [2:0]  fifo_count;
  logic [4:0]  fifo_written;
  logic        fifo_drained;
  logic        fifo_fresh, fifo_stale;
  logic [31:0] written [$];
  logic [31:0] read_back [$];
  int          partial_reads = 0;
  int          whole_reads = 0;
  int          flag_misses = 0;

  rx_fifo #(.LANES (8)) u_fifo (
    .rck (rck), .rx_nib (fifo_nib), .clk_core (clk), .rst_n (rst_n), .restart (fifo_restart),
    .flush (fifo_flush), .word (fifo_word), .count (fifo_count), .fresh (fifo_fresh), .stale (fifo_stale),
    .written (fifo_written), .drained (fifo_drained)
  );

  always @(posedge clk) begin
    if (fifo_count == 3'd4)
      whole_reads++;
    else if (fifo_count != 3'd0)
      partial_reads++;
    if (fifo_fresh !== (fifo_count != 3'd0) || fifo_stale !== (fifo_count == 3'd0))
      flag_misses++;
    for (int k = 0; k < 4; k++)
      if (k < fifo_count) begin
        logic [31:0] entry;
        for (int l = 0; l < 8; l++)
          entry[4*l +: 4] = fifo_word[16*l + 4*k +: 4];
        read_back.push_back(entry);
      end
  end

  // A burst of nibbles at 1.6 GHz from a given phase, each stable at its falling rck edge.
  task automatic write_burst(input int nibbles, input real phase_ps);
    #(phase_ps);
    for (int n = 0; n < nibbles; n++) begin
      fifo_nib = $urandom;
      written.push_back(fifo_nib);
      rck = 1'b1;
      #312.5 rck = 1'b0;
      #312.5;
    end
  endtask

  // One burst as the burst engine runs it: restart with rck stopped, the nibbles, then the flush.
  task automatic fifo_burst(input int nibbles, input real phase_ps);
    @(negedge clk) fifo_restart = 1'b1;
    @(negedge clk) fifo_restart = 1'b0;
    repeat (2) @(negedge clk);
    write_burst(nibbles, phase_ps);
    repeat (4) @(negedge clk);
    expect_equal("FIFO nibbles synchronised", fifo_written, nibbles);
    fifo_flush = 1'b1;
    repeat (3) @(negedge clk);
    expect_equal("FIFO drained", fifo_drained, 1);
    fifo_flush = 1'b0;
  endtask

  // ZQ SAR WITH A COMPARATOR MODEL
  // The node sits above VDDQ/2 when the leg under test is weaker than its target, so a code below
  // the target reads "up". Each swap state has its own target, as a comparator offset gives.
  logic       zq_start, zq_abort, zq_cmp;
  logic [5:0] zq_pu, zq_pd, drv_pu, drv_pd, pd_code, pu_code;
  logic       zq_phase, zq_swap, zq_clk, zq_busy, zq_done, zq_fail;
  logic [23:0] zq_states;
  real        target [2][2];   // [phase][swap]
  logic       zq_missing;
  logic       zq_stuck;

  zq_sar u_zq (
    .clk (clk), .rst_n (rst_n), .start (zq_start), .abort (zq_abort), .zq_cmp (zq_cmp),
    .zq_pu (zq_pu), .zq_pd (zq_pd), .zq_phase (zq_phase), .zq_swap (zq_swap), .zq_clk (zq_clk),
    .busy (zq_busy), .done (zq_done), .fail (zq_fail), .pd_code (pd_code), .pu_code (pu_code),
    .state_codes (zq_states), .drv_pu (drv_pu), .drv_pd (drv_pd)
  );

  always @(posedge clk) if (zq_clk) begin
    logic above;
    if (zq_stuck)
      above = 1'b1;
    else if (!zq_phase)
      above = !zq_missing && (real'(zq_pd) < target[0][zq_swap]);
    else
      above = !zq_missing && (real'(zq_pu) > target[1][zq_swap]);
    zq_cmp <= zq_swap ? !above : above;
  end

  task automatic run_zq(input real pd0, input real pd1, input real pu0, input real pu1,
                        input logic missing, input logic stuck);
    target[0][0] = pd0;
    target[0][1] = pd1;
    target[1][0] = pu0;
    target[1][1] = pu1;
    zq_missing = missing;
    zq_stuck   = stuck;
    @(negedge clk) zq_start = 1'b1;
    @(negedge clk) zq_start = 1'b0;
    fork
      @(posedge zq_done);
      begin
        repeat (2000) @(posedge clk);
        $display("FAIL ZQ never finished");
        failures++;
      end
    join_any
    disable fork;
    @(negedge clk);
  endtask

  // 16:4 STAGE AND GATE
  logic        clk_tx = 1'b0;
  logic        core_toggle = 1'b0;
  logic [1:0]  phase;
  logic [15:0] tx_word = '0;
  logic [3:0]  tx_nib;
  logic [3:0]  tx_post;
  int          post_differs = 0;
  logic        gate_go = 1'b0;
  logic [7:0]  gate;
  logic [9:0]  open_ui, close_ui;
  logic [3:0]  tx_seen [$];
  logic [3:0]  gate_seen [$];

  always #312.5 clk_tx = ~clk_tx;
  always @(posedge clk) core_toggle <= ~core_toggle;

  tx_phase u_phase (.clk_tx (clk_tx), .rst_n (rst_n), .core_toggle (core_toggle), .phase (phase));
  tx_gearbox #(.LANES (1)) u_gearbox (
    .clk_tx (clk_tx), .rst_n (rst_n), .phase (phase), .word (tx_word), .valid_next (1'b1), .post_en (1'b0),
    .tx_nib (tx_nib), .tx_post (tx_post)
  );
  gate_gen u_gate (
    .clk_tx (clk_tx), .rst_n (rst_n), .phase (phase), .go (gate_go), .open0 (open_ui),
    .close0 (close_ui), .open1 (10'd0), .close1 (10'd0), .gate (gate)
  );

  // SEQUENCE
  initial begin
    logic [63:0] bits, broken;
    int errors;
    int file;

    gen_load = 0; gen_enable = 0; gen_order15 = 0; gen_seed = 1;
    check_clear = 0; check_order15 = 0; check_seeded = 0; check_ones = 0;
    check_watch = 0; check_anchor = 0; check_reference = 0; check_data = 0; check_mask = 0;
    zq_start = 0; zq_abort = 0; zq_cmp = 0; zq_missing = 0; zq_stuck = 0;
    open_ui = 0; close_ui = 0;

    file = $fopen("rtl_units_prbs.txt", "r");
    if (file == 0) begin
      $display("FAIL no PRBS reference file");
      $display("failures = 1");
      $finish;
    end
    for (int i = 0; i < 6; i++) begin
      int order, lane;
      logic [63:0] value;
      if ($fscanf(file, "%d %d %h\n", order, lane, value) != 3) begin
        $display("FAIL PRBS reference line %0d unreadable", i);
        failures++;
      end
      reference_order[i] = order;
      reference_lane[i]  = lane;
      reference[i]       = value;
    end
    $fclose(file);

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // generator and checker
    // A single bit error gives three syndrome ones where both of its taps fall inside the window.
    for (int i = 0; i < 6; i++) begin
      logic [63:0] late;
      run_generator(i, bits);
      expect_equal($sformatf("PRBS-%0d lane %0d first 64 bits", reference_order[i], reference_lane[i]),
                   bits, reference[i]);
      run_checker(i, reference[i], 1'b0, 0, 1'b0, errors);
      expect_equal("self-seeded checker, clean", errors, 0);
      broken = reference[i];
      broken[40] = ~broken[40];
      run_checker(i, broken, 1'b0, 0, 1'b0, errors);
      expect_equal("self-seeded checker, one error", errors, 3);
      if (reference_order[i] == 15) begin
        run_checker(i, reference[i], 1'b1, 0, 1'b0, errors);
        expect_equal("seeded PRBS-15 window fails", errors, 255);
      end else begin
        run_checker(i, reference[i], 1'b1, 0, 1'b0, errors);
        expect_equal("seeded checker, clean", errors, 0);
        run_checker(i, broken, 1'b1, 0, 1'b0, errors);
        expect_equal("seeded checker, one error", errors, 3);
        run_checker(i, {reference[i][62:0], 1'b0}, 1'b1, 0, 1'b0, errors);
        checks++;
        if (errors < 16) begin
          failures++;
          $display("FAIL seeded checker sees a one-bit slip as %0d errors", errors);
        end
        late = {reference[i][58:0], 5'b10110};
        run_checker(i, late, 1'b1, 5, 1'b0, errors);
        expect_equal("seeded checker from decision 5, clean", errors, 0);
        run_checker(i, late, 1'b1, 4, 1'b0, errors);
        checks++;
        if (errors < 16) begin
          failures++;
          $display("FAIL seeded checker one decision early sees %0d errors", errors);
        end
      end
      run_checker(i, 64'd0, 1'b0, 0, 1'b0, errors);
      expect_equal("self-seeded checker, stuck low", errors, 255);
      run_checker(i, 64'd0, 1'b1, 0, 1'b0, errors);
      expect_equal("seeded checker, stuck low", errors, 255);
      run_checker(i, '1, 1'b0, 0, 1'b0, errors);
      expect_equal("self-seeded checker, stuck high", errors, 64 - reference_order[i]);
      run_checker(i, reference[i], 1'b0, 0, 1'b1, errors);
      expect_equal("ones of even decisions", check_even, ones_in(reference[i], 0));
      expect_equal("ones of odd decisions", check_odd, ones_in(reference[i], 1));
    end

    // FIFO: bursts of 19 nibbles at several rck phases, each from entry 0, and one of 16
    $display("fifo start %t", $time);
    for (int p = 0; p < 8; p++)
      fifo_burst(19, 37.0 + 311.0 * p);
    fifo_burst(16, 5.0);
    expect_equal("FIFO nibbles read", read_back.size(), written.size());
    for (int i = 0; i < written.size() && i < read_back.size(); i++)
      if (read_back[i] !== written[i]) begin
        failures++;
        $display("FAIL FIFO entry %0d: got %h, want %h", i, read_back[i], written[i]);
        break;
      end
    checks++;
    expect_equal("FIFO whole words", whole_reads, 8 * 4 + 4);
    expect_equal("FIFO partial words", partial_reads, 8);
    expect_equal("FIFO fresh and stale against the count", flag_misses, 0);

    // ZQ: offsets either side, codes averaged and rounded
    run_zq(40.4, 42.6, 30.3, 28.2, 1'b0, 1'b0);
    expect_equal("ZQ pd swap 0", zq_states[5:0], 40);
    expect_equal("ZQ pd swap 1", zq_states[11:6], 42);
    expect_equal("ZQ pu swap 0", zq_states[17:12], 30);
    expect_equal("ZQ pu swap 1", zq_states[23:18], 28);
    expect_equal("ZQ drv_pd", drv_pd, 41);
    expect_equal("ZQ drv_pu", drv_pu, 29);
    expect_equal("ZQ pass", zq_fail, 0);
    run_zq(40.4, 41.6, 30.3, 29.2, 1'b0, 1'b0);
    expect_equal("ZQ drv_pd rounds up", drv_pd, 41);
    expect_equal("ZQ drv_pu rounds up", drv_pu, 30);
    // missing reference: the node sits at 0, the SAR runs to code 0
    run_zq(40.4, 41.6, 30.3, 29.2, 1'b1, 1'b0);
    expect_equal("ZQ missing reference flags", zq_fail, 1);
    expect_equal("ZQ missing reference keeps pd 32", drv_pd, 32);
    expect_equal("ZQ missing reference keeps pu 32", drv_pu, 32);
    // a comparator that never changes: the bracket fails
    run_zq(40.4, 41.6, 30.3, 29.2, 1'b0, 1'b1);
    expect_equal("ZQ stuck comparator flags", zq_fail, 1);
    expect_equal("ZQ stuck comparator keeps pd 32", drv_pd, 32);
    // target inside the range, but in the top code
    run_zq(63.5, 63.5, 30.3, 29.2, 1'b0, 1'b0);
    expect_equal("ZQ code 63 flags", zq_fail, 1);
    run_zq(0.5, 0.6, 30.3, 29.2, 1'b0, 1'b0);
    expect_equal("ZQ code 0 flags", zq_fail, 1);
    run_zq(2.5, 2.6, 61.3, 61.2, 1'b0, 1'b0);
    expect_equal("ZQ codes 2 and 61 pass", zq_fail, 0);
    expect_equal("ZQ code 2", drv_pd, 2);
    expect_equal("ZQ code 61", drv_pu, 61);

    // 16:4: word bit 0 leaves first, from a word that a core register loads; gate: UI 130 to 211 after the
    // command's core edge
    @(posedge clk) tx_word <= 16'hA5C3;
    @(posedge clk) tx_word <= 16'h0000;
    @(negedge clk);
    @(negedge clk);
    begin
      int at;
      at = -1;
      for (int i = 0; i + 3 < tx_seen.size(); i++)
        if (tx_seen[i] == 4'h3 && tx_seen[i+1] == 4'hC && tx_seen[i+2] == 4'h5 && tx_seen[i+3] == 4'hA)
          at = i;
      checks++;
      if (at < 0) begin
        failures++;
        $display("FAIL 16:4 order");
      end
    end
    expect_equal("tap stream with the tap off", post_differs, 0);
    open_ui  = 10'd130;
    close_ui = 10'd212;
    gate_seen.delete();
    @(negedge clk) gate_go = 1'b1;
    @(negedge clk) gate_go = 1'b0;
    repeat (40) @(posedge clk);
    begin
      int first, total;
      first = -1;
      total = 0;
      for (int i = 0; i < gate_seen.size(); i++) begin
        logic [3:0] bits4;
        bits4 = gate_seen[i];
        for (int b = 0; b < 4; b++)
          if (bits4[b]) begin
            if (first < 0) first = 4 * i + b;
            total++;
          end
      end
      expect_equal("gate first UI after T0", first, 130);
      expect_equal("gate open UI", total, 82);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // tx nibbles as they leave, and gate nibbles counted from T0
  logic counting = 1'b0;
  always @(posedge clk_tx) begin
    #1;
    tx_seen.push_back(tx_nib);
    if (tx_post !== tx_nib) post_differs++;
    if (counting) gate_seen.push_back(gate[3:0]);
  end
  always @(posedge clk_tx) if (phase == 2'd0 && gate_go) counting <= 1'b1;

endmodule
