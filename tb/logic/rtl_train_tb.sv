// Whole training of dq_ctrl against a small behavioural PHY with known answers.
`timescale 1ps/1fs

module rtl_train_tb;

  localparam real UI        = 156.25;
  localparam real RL        = 20000.0;
  localparam real FLIGHT    = 400.0;    // DRAM pins to the strobe receiver
  localparam real GATE_LAT  = 700.0;    // gate register to the receiver
  localparam real INSERTION = 60.0;     // sampling point at delay code 0, after the bit's start
  localparam real STEP      = 3.0;      // delay step, ps a code
  localparam int  VREF_EYE  = 26;       // eye centre in VREF codes

  logic clk_core = 1'b0;
  logic clk_tx   = 1'b1;
  logic rst_n    = 1'b0;

  // clk_tx rises on every clk_core rising edge.
  always #1250 clk_core = ~clk_core;
  always #312.5 clk_tx = ~clk_tx;

`ifdef SHORT_SCAN
  defparam dut.u_train.SCAN_TIMEOUT = 2000;
`endif

  logic [7:0]      reg_addr = '0;
  logic [15:0]     reg_wdata = '0;
  logic            reg_wr = 1'b0;
  logic            zq_cmp = 1'b0;
  logic [1:0]      rx_static = '0;
  logic [1:0]      rck = '0;
  logic [16*4-1:0] rx_nib = '0;
  logic [15:0]     reg_rdata;
  logic            train_busy, train_done;
  logic [5:0]      zq_pu, zq_pd, drv_pu, drv_pd;
  logic            zq_phase, zq_swap, zq_clk;
  logic [16*24-1:0] slc_trim;
  logic [15:0]     slc_cal;
  logic [3:0]      cal_sel;
  logic [16*6-1:0] vref_hi, vref_lo;
  logic [15:0]     dly_code;
  logic [9:0]      rx_trim;
  logic [1:0]      rx_cal;
  logic [7:0]      gate;
  logic [16*4-1:0] tx_nib;
  logic [16*4-1:0] tx_post;
  logic [1:0]      dram_cmd;
  logic            dram_pat;

  dq_ctrl dut (
    .clk_core, .rst_n, .clk_tx,
    .reg_addr, .reg_wdata, .reg_wr, .reg_rdata,
    .train_busy, .train_done,
    .zq_pu, .zq_pd, .zq_phase, .zq_swap, .zq_clk, .zq_cmp,
    .drv_pu, .drv_pd,
    .slc_trim, .slc_cal, .cal_sel, .vref_hi, .vref_lo,
    .dly_code, .rx_trim, .rx_cal, .rx_static,
    .gate, .rck, .rx_nib, .tx_nib, .tx_post,
    .dram_cmd, .dram_pat
  );

  // ZQ COMPARATOR
  // A code below the target leaves the node above VDDQ/2 in phase 0; in phase 1 a pull-up above
  // its target does. Each swap state has its own target, as a comparator offset gives.
  real zq_target [2][2];
  logic zq_missing = 1'b0;

  always @(posedge clk_core) if (zq_clk) begin
    logic above;
    above = !zq_missing && (zq_phase ? (real'(zq_pu) > zq_target[1][zq_swap])
                                      : (real'(zq_pd) < zq_target[0][zq_swap]));
    zq_cmp <= zq_swap ? !above : above;
  end

  // RECEIVER: offset in mV, 2 mV a trim code
  real rx_offset [2];
  always @(posedge clk_core)
    for (int b = 0; b < 2; b++)
      rx_static[b] <= rx_cal[b] && (rx_offset[b] - 2.0 * (real'(rx_trim[5*b +: 5]) - 16.0) > 0.0);

  // SLICER OFFSETS, mV, 2 mV a trim code
  function automatic real slicer_offset(input int lane, input int slicer);
    return real'(((lane * 7 + slicer * 13) % 41) - 20);
  endfunction

  // GATE AS SEEN AT THE RECEIVER
  logic [3:0] gate_history [2][256];   // ring of clk_tx cycles
  always @(posedge clk_tx) begin
    int n;
    #1;
    n = int'(($realtime - 1.0) / 625.0);
    gate_history[0][n % 256] = gate[3:0];
    gate_history[1][n % 256] = gate[7:4];
  end

  function automatic logic gate_at(input int b, input real t);
    real x;
    int n, i;
    logic [3:0] bits;
    x = t - GATE_LAT;
    n = $floor(x / 625.0);
    i = $floor((x - 625.0 * n) / UI);
    if (n < 0) return 1'b0;
    bits = gate_history[b][n % 256];
    return bits[i];
  endfunction

  // DRAM PATTERNS
  logic [14:0] prbs15_state [16];
  logic [63:0] burst_bits [16];
  int reads = 0;
  int gate_violations = 0;
  real shortest_gap = 1.0e9;
  logic strobe_missing = 1'b0;

  // 64 bits from a state as the bench's prbs() gives them, with the state after them on top.
  function automatic logic [78:0] prbs_bits(input int order, input logic [14:0] start);
    logic [63:0] bits;
    logic [14:0] state;
    state = start;
    for (int i = 0; i < 64; i++) begin
      bits[i] = state[0];
      state = {state[13:0], order == 15 ? state[14] ^ state[13] : state[6] ^ state[5]};
      if (order == 7) state[14:7] = '0;
    end
    return {state, bits};
  endfunction

  // Decision of lane l at strobe edge k of a READ.
  function automatic logic read_decision(input int l, input int k);
    real phase, fraction, lane_vref, horizontal, vertical;
    int index, spread;
    phase    = INSERTION + STEP * real'(dly_code[8*(l/8) +: 8]) + 0.8 * real'(l);
    index    = k - 8 + int'($floor(phase / UI));
    fraction = phase / UI - $floor(phase / UI);
    lane_vref = 0.5 * (real'(vref_hi[6*l +: 6]) + real'(vref_lo[6*l +: 6]));
    horizontal = (fraction - 0.5) / 0.25;
    vertical   = (lane_vref - real'(VREF_EYE)) / 9.0;
    if (index < 0 || index > 63) return 1'b0;
    if (horizontal * horizontal + vertical * vertical > 1.0) return $urandom_range(1, 0);
    // The pair's spread of 2k(tap - 2) codes must lie within 12 +- 14, so taps 2 to 5 pass with k = 4.
    spread = int'(vref_hi[6*l +: 6]) - int'(vref_lo[6*l +: 6]);
    if (spread < -2 || spread > 26)
      return $urandom_range(1, 0);
    return burst_bits[l][index];
  endfunction

  // Decision of lane l on a toggling strobe with the slicers tied to their references.
  function automatic logic cal_decision(input int l, input int k);
    int slicer;
    real net;
    if (!slc_cal[l]) return 1'b0;
    slicer = (k % 2 == 0) ? (cal_sel[2*(l/8)+:2] == 2'b11 ? 0 : 1) : (cal_sel[2*(l/8)+:2] == 2'b11 ? 2 : 3);
    net = slicer_offset(l, slicer) - 2.0 * (real'(slc_trim[24*l + 6*slicer +: 6]) - 32.0)
          + 0.6 * (real'($urandom_range(100, 0)) / 50.0 - 1.0);
    return net > 0.0;
  endfunction

  // RETIMER: nibble n holds gated decisions 4n to 4n + 3 and is written on decision 4n + 7, or by the late
  // reset when the gate closes after decision 4n + 5.
  int   decisions [2];
  logic [3:0] history [2][8][32];
  logic [31:0] ready_nibbles [2][32];
  int   ready_count [2];
  int   written_count [2];

  // Writes queue up, so a late-reset write that follows an edge's write closely is not lost.
  for (genvar b = 0; b < 2; b++) begin : g_retimer
    always begin
      wait (written_count[b] != ready_count[b]);
      #100;
      rx_nib[32*b +: 32] = ready_nibbles[b][written_count[b] % 32];
      rck[b] = 1'b1;
      #250 rck[b] = 1'b0;
      written_count[b]++;
    end
  end

  task automatic write_nibble(input int b, input int n);
    for (int j = 0; j < 8; j++) ready_nibbles[b][ready_count[b] % 32][4*j +: 4] = history[b][j][n % 32];
    ready_count[b]++;
  endtask

  always @(posedge clk_tx)
    for (int b = 0; b < 2; b++)
      if (gate[4*b +: 4] == 4'd0 && $realtime > 1000) begin
        if (decisions[b] >= 6 && decisions[b] % 4 >= 2) write_nibble(b, decisions[b] / 4 - 1);
        decisions[b] = 0;
      end

  task automatic strobe_edge(input int b, input int k, input logic toggle);
    if (strobe_missing || !gate_at(b, $realtime)) return;
    for (int j = 0; j < 8; j++)
      history[b][j][(decisions[b] / 4) % 32][decisions[b] % 4] = toggle ? cal_decision(8*b + j, k)
                                                                         : read_decision(8*b + j, k);
    decisions[b]++;
    if (decisions[b] >= 8 && decisions[b] % 4 == 0) write_nibble(b, decisions[b] / 4 - 2);
  endtask

  logic toggling = 1'b0;
  real  last_close [2];
  logic gate_was [2];

  // Gate closes and opens at the receiver, for the sequencing check.
  always @(posedge clk_tx) begin
    #1;
    for (int b = 0; b < 2; b++)
      for (int i = 0; i < 4; i++) begin
        real t;
        t = $realtime - 1.0 + GATE_LAT + i * UI;
        if (gate_was[b] && !gate[4*b + i]) last_close[b] = t;
        if (!gate_was[b] && gate[4*b + i]) begin
          if (t - last_close[b] < 2700.0) gate_violations++;
          if (t - last_close[b] < shortest_gap) shortest_gap = t - last_close[b];
        end
        gate_was[b] = gate[4*b + i];
      end
  end

  always @(posedge clk_core) begin
    if (dram_cmd == 2'd1) begin
      reads++;
      for (int l = 0; l < 16; l++) begin
        logic [78:0] result;
        if (dram_pat) begin
          result = prbs_bits(15, prbs15_state[l]);
          prbs15_state[l] = result[78:64];
        end else begin
          result = prbs_bits(7, 15'(l + 1));
        end
        burst_bits[l] = result[63:0];
      end
      fork
        begin
          real start;
          start = $realtime + RL + FLIGHT;
          for (int k = 0; k < 76; k++) begin
            #(start + k * UI - $realtime);
            strobe_edge(0, k, 1'b0);
            strobe_edge(1, k, 1'b0);
          end
        end
      join_none
    end
    if (dram_cmd == 2'd2) begin
      toggling <= 1'b1;
      fork
        begin
          real start;
          int k;
          start = $realtime + RL + FLIGHT;
          #(start - $realtime);
          k = 0;
          while (toggling || k % 2 == 1) begin
            strobe_edge(0, k, 1'b1);
            strobe_edge(1, k, 1'b1);
            k++;
            #(start + k * UI - $realtime);
          end
        end
      join_none
    end
    if (dram_cmd == 2'd3) toggling <= 1'b0;
  end

  // SEQUENCE
  task automatic read_register(input logic [7:0] address, output logic [15:0] value);
    @(negedge clk_core) reg_addr = address;
    @(negedge clk_core) value = reg_rdata;
  endtask

  int failures = 0;
  task automatic expect_range(input string what, input int got, input int low, input int high);
    if (got < low || got > high) begin
      failures++;
      $display("FAIL %s = %0d, want %0d to %0d", what, got, low, high);
    end else begin
      $display("ok   %s = %0d", what, got);
    end
  endtask

  string trial;

  initial begin
    logic [15:0] value;
    if (!$value$plusargs("trial=%s", trial)) trial = "normal";
    zq_missing     = (trial == "no_reference");
    strobe_missing = (trial == "no_strobe");
    for (int l = 0; l < 16; l++) prbs15_state[l] = 15'(16'h1D2B + 16'h0101 * l);
    zq_target[0][0] = 41.4;
    zq_target[0][1] = 42.3;
    zq_target[1][0] = 29.6;
    zq_target[1][1] = 28.7;
    rx_offset[0] = -7.0;
    rx_offset[1] = 11.0;
    last_close[0] = -1.0e9;
    last_close[1] = -1.0e9;
    gate_was[0] = 1'b0;
    gate_was[1] = 1'b0;
    decisions[0] = 0;
    decisions[1] = 0;
    ready_count[0] = 0;
    ready_count[1] = 0;
    written_count[0] = 0;
    written_count[1] = 0;
    repeat (10) @(posedge clk_core);
    #100 rst_n = 1'b1;
    fork
      wait (train_done);
      begin
        #150us;
        $display("FAIL training did not finish");
        failures++;
      end
    join_any
    disable fork;
    repeat (4) @(posedge clk_core);

    read_register(8'h04, value);
    $display("status = %h", value);
    if (trial == "no_reference") begin
      expect_range("status ZQ failed", value[0], 1, 1);
      expect_range("status other bits", value[11:1], 0, 0);
      expect_range("drv_pd reset", drv_pd, 32, 32);
      expect_range("drv_pu reset", drv_pu, 32, 32);
    end else if (trial == "no_strobe") begin
      expect_range("status trim, gate, scan, DFE failed", value[4:1], 15, 15);
      expect_range("status ZQ", value[0], 0, 0);
      expect_range("status time-outs", value[9:5], 0, 0);
      expect_range("gate offset reset", dut.gate_offset[9:0], 128, 128);
      expect_range("dly_code reset", dly_code, 0, 0);
      expect_range("slc_trim reset", slc_trim == {64{6'd32}}, 1, 1);
    end else if (trial == "scan_timeout") begin
      expect_range("status scan timed out", value[8], 1, 1);
      expect_range("status other time-outs", {value[9], value[7:5]}, 0, 0);
      expect_range("dly_code reset", dly_code, 0, 0);
      expect_range("slip reset", dut.slip, 8'h88, 8'h88);
    end else begin
      expect_range("status fail and time-out bits", value[11:0], 0, 0);
    end
    read_register(8'h05, value);
    $display("train_us = %0.2f", value * 2.5e-3);
    expect_range("train cycles (95 us)", value, 1000, 38000);
    if (trial == "normal") begin
      expect_range("drv_pd", drv_pd, 42, 42);
      expect_range("drv_pu", drv_pu, 29, 29);
      expect_range("rx_trim 0", rx_trim[4:0], 12, 13);
      expect_range("rx_trim 1", rx_trim[9:5], 21, 22);
      for (int l = 0; l < 16; l += 5)
        for (int s = 0; s < 4; s++)
          expect_range($sformatf("slc_trim lane %0d slicer %0d", l, s), slc_trim[24*l + 6*s +: 6],
                       32 + int'($floor(slicer_offset(l, s) / 2.0)) - 1,
                       32 + int'($floor(slicer_offset(l, s) / 2.0)) + 1);
      read_register(8'h0a, value);
      expect_range("gate offset 0", value, 124, 124);
      read_register(8'h0b, value);
      expect_range("gate offset 1", value, 124, 124);
      // second eye: sampling 1.25 to 1.75 UI after the bit start, codes 45 to 71 less lane skew
      expect_range("dly_code 0", dly_code[7:0], 52, 60);
      expect_range("dly_code 1", dly_code[15:8], 49, 57);
      read_register(8'h0d, value);
      expect_range("vref 0", value[5:0], 24, 28);
      expect_range("vref 1", value[11:6], 24, 28);
      read_register(8'h0e, value);
      expect_range("slip 0", value[3:0], 7, 7);
      expect_range("slip 1", value[7:4], 7, 7);
      for (int l = 0; l < 16; l += 5) begin
        read_register(8'h10 + l, value);
        expect_range($sformatf("tap lane %0d", l), value[2:0], 3, 3);
        expect_range($sformatf("vref_hi lane %0d", l), vref_hi[6*l +: 6], dut.vref_base[6*(l/8) +: 6] + 4,
                     dut.vref_base[6*(l/8) +: 6] + 4);
        expect_range($sformatf("vref_lo lane %0d", l), vref_lo[6*l +: 6], dut.vref_base[6*(l/8) +: 6] - 4,
                     dut.vref_base[6*(l/8) +: 6] - 4);
      end
      read_register(8'h40 + 4 * 5 + 0, value);
      expect_range("DFE errors lane 5 tap 0", value[7:0], 1, 255);
      read_register(8'h40 + 4 * 5 + 1, value);
      expect_range("DFE errors lane 5 tap 2", value[7:0], 0, 0);
    end
    if (trial == "normal") begin
      // write path: lane 3 sends PRBS-7 from its seed, bit 0 of each nibble first
      logic [78:0] expected;
      logic [255:0] stream;
      int found;
      expected = prbs_bits(7, 15'd4);
      @(negedge clk_core) begin reg_addr = 8'h00; reg_wdata = 16'h000a; reg_wr = 1'b1; end
      @(negedge clk_core) reg_wr = 1'b0;
      for (int n = 0; n < 64; n++) begin
        @(posedge clk_tx) #1;
        stream[4*n +: 4] = tx_nib[4*3 +: 4];
      end
      // zeros, then the seed's first 64 bits from a nibble boundary
      found = -1;
      for (int i = 4; i + 64 <= 256; i += 4)
        if (found < 0 && stream[i +: 64] == expected[63:0] && (stream & ((256'd1 << i) - 1)) == 0)
          found = i;
      expect_range("write PRBS-7 lane 3 from its seed after zeros", found >= 0, 1, 1);
    end
    expect_range("gate sequencing violations", gate_violations, 0, 0);
    $display("reads = %0d", reads);
    $display("shortest_gate_gap_ps = %0.1f", shortest_gap);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
