// Training sequencer: ZQ, offset trim, read gate, RX delay and VREF scan, DFE sweep, delay re-centring.
`timescale 1ps/1ps

module dq_train #(
    parameter int VREF_SETTLE_CYCLES = 8,      // 20 ns after a threshold code change
    parameter int RX_SETTLE_CYCLES   = 6,      // after a trim change: RX_SETTLE_CYCLES - 1 to settle, 2 to synchronise
    parameter int TOGGLE_WAIT_CYCLES = 12,     // TOGGLE_ON until the strobe reaches the receiver
    parameter int ZQ_TIMEOUT         = 1200,   // 3 us
    parameter int TRIM_TIMEOUT       = 3200,   // 8 us
    parameter int GATE_TIMEOUT       = 1600,   // 4 us
    parameter int SCAN_TIMEOUT       = 24000,  // 60 us
    parameter int DFE_TIMEOUT        = 8000,   // 20 us
    parameter int DFE_BURSTS         = 4,      // reads at each tap and VREF trial
    parameter int RECENTRE_TIMEOUT   = 16000,  // 40 us
    parameter int RECENTRE_VREF      = 3,      // VREF codes either side while re-centring
    parameter int RECENTRE_MIN_RUN   = 4,      // shortest clean run accepted after a hop
    parameter int READ_GATE_UI       = 82,     // gate open time of a trained read
    parameter int GATE_EARLY_UI      = 4,      // latest full opening, one preamble cycle late, to the trained one
    parameter int GATE_SPAN_UI       = 112,    // gate sweep range above its start
    parameter int GATE_CLOSE_UI      = 192,    // sweep close above the sweep start
    parameter int TRIM_OPEN_UI       = 4,      // calibration window
    parameter int TRIM_CLOSE_UI      = 72
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [9:0]    gate_min,
    input  logic [7:0]    delay_min,

    // ZQ
    output logic          zq_start,
    output logic          zq_abort,
    input  logic          zq_busy,
    input  logic          zq_fail,

    // burst engine
    output logic          burst_start,
    output logic [1:0]    burst_kind,
    output logic          burst_pattern,
    output logic [9:0]    burst_open0,
    output logic [9:0]    burst_close0,
    output logic [9:0]    burst_open1,
    output logic [9:0]    burst_close1,
    output logic [4:0]    burst_expect,
    output logic          burst_order15,
    output logic          burst_seeded,
    output logic [6:0]    burst_start0,
    output logic [6:0]    burst_start1,
    output logic [6:0]    burst_length,
    input  logic          burst_busy,
    input  logic          burst_done,
    input  logic [9:0]    nibbles,
    input  logic [13:0]   checked,
    input  logic [127:0]  errors,
    input  logic [111:0]  ones_even,
    input  logic [111:0]  ones_odd,

    // receiver
    input  logic [1:0]    rx_static,

    // codes
    output logic [383:0]  slc_trim,
    output logic [15:0]   slc_cal,
    output logic [3:0]    cal_sel,
    output logic [11:0]   vref_base,      // byte b in [6b +: 6]
    output logic [1:0]    vref_trial,     // 0: VREF - step, 1: VREF, 2: VREF + step
    output logic [47:0]   taps,           // lane l in [3l +: 3]
    output logic [15:0]   dly_code,
    output logic [9:0]    rx_trim,
    output logic [1:0]    rx_cal,
    output logic [19:0]   gate_offset,    // byte b in [10b +: 10]
    output logic [7:0]    slip,           // byte b in [4b +: 4]
    output logic [511:0]  dfe_errors,     // lane l tap t in [32l + 4t +: 4]
    output logic [7:0]    dfe_recorded,   // tap t recorded since the start
    output logic [15:0]   status,
    output logic [15:0]   train_cycles,
    output logic          busy,
    output logic          done
);

  localparam logic [5:0] VREF_RESET   = 6'd24;
  localparam logic [9:0] GATE_RESET   = 10'd128;
  localparam logic [3:0] SLIP_RESET   = 4'd8;
  localparam logic [3:0] SLIP_LAST    = 4'd12;
  localparam logic [4:0] FULL_READ    = 5'd18;  // FIFO writes of a READ's 76 strobe edges
  localparam logic [4:0] TRIM_NIBBLES = 5'd16;  // 32 decisions of each slicer
  localparam logic [6:0] TRIM_HALF    = 7'd16;
  localparam logic [6:0] SCAN_START   = 7'd8;   // first decision after the preamble
  localparam logic [6:0] SCAN_LENGTH  = 7'd56;  // stays inside the burst for a slip of up to 8
  localparam logic [6:0] SCAN_CHECKED = 7'd41;  // 56 less the 15 seed bits
  localparam logic [6:0] DFE_CHECKED  = 7'd49;

  localparam int ZQ = 0, TRIM = 1, GATE = 2, SCAN = 3, DFE = 4, RECENTRE = 5;
  localparam logic [7:0] LAST_CODE = 8'd255;

  typedef enum logic [4:0] {
    S_IDLE, S_ZQ, S_ENTER_TRIM, S_RX, S_TOGGLE_ON, S_TOGGLE_WAIT, S_SLICER, S_TOGGLE_OFF,
    S_ENTER_GATE, S_GATE, S_GATE_END, S_ENTER_SCAN, S_COARSE, S_COARSE_END, S_FINE_DELAY,
    S_FINE_DELAY_END, S_FINE_VREF, S_FINE_VREF_END, S_SLIP, S_ENTER_DFE, S_DFE, S_DFE_PICK,
    S_ENTER_RECENTRE, S_RECENTRE, S_RECENTRE_END, S_ABORT, S_DONE
  } step_t;

  typedef enum logic [1:0] {SETUP, SETTLE, LAUNCH, WAIT} sub_t;
  typedef enum logic [1:0] {SEEK, SKIP, INSIDE, FOUND} region_t;
  typedef enum logic [2:0] {W_START, W_DOWN, W_UP, W_SEEK, W_END} walk_t;

  step_t       step;
  sub_t        sub;
  logic [2:0]  group;
  logic [14:0] timer;          // cycles left of the step's budget
  logic [14:0] budget;
  logic [4:0]  fail_flags;
  logic [4:0]  timeout_flags;
  logic        dfe_edge;
  logic        slip_missing;
  logic [3:0]  wait_count;
  logic [1:0]  abort_phase;
  logic        toggle_on;
  logic        settle_needed;
  logic        step_timeout;

  // sweep state
  logic [2:0]  bit_index;
  logic        low_pass;
  logic [1:0]  trim_blind;
  logic [1:0]  byte_done;
  logic [1:0]  byte_fine;
  logic [1:0]  byte_good;
  logic [1:0]  gate_seen;
  logic [9:0]  gate_try [2];
  logic [9:0]  gate_full [2];
  logic [9:0]  gate_stop [2];
  logic [4:0]  column;
  logic [3:0]  row;
  logic [15:0] row_pass [2];    // this column's rows up to the current one, the last column's above it
  logic [1:0]  column_pass;     // a row of this column passed
  logic [1:0]  column_overlap;  // a row passed in this column and the last one
  logic [3:0]  column_low [2];  // first and last passing row of this column
  logic [3:0]  column_high [2];
  region_t     region [2];
  logic [4:0]  region_low [2];
  logic [4:0]  region_high [2];
  logic [3:0]  row_low [2];
  logic [3:0]  row_high [2];
  logic [8:0]  fine_index;
  logic [7:0]  run_start [2];
  logic [7:0]  run_length [2];
  logic [7:0]  best_start [2];
  logic [7:0]  best_length [2];
  logic [3:0]  candidate;
  logic [2:0]  tap_trial;
  logic [2:0]  burst_index;
  logic [31:0] dfe_record [16];  // recorded taps below the current tap's count in [31:28]
  logic        record_align;
  logic [3:0]  pick_lane;
  logic [5:0]  trim_pointer;     // one-hot bit of the slicer trim search

  // column outcome of the coarse scan
  logic [1:0]  scan_pass;
  logic [1:0]  slip_pass;
  logic [1:0]  read_whole;     // the byte's read wrote every nibble of a READ
  logic [1:0]  pass_seen;
  logic [1:0]  overlap_seen;
  logic [3:0]  first_row [2];
  logic [3:0]  last_row [2];
  region_t     region_next [2];
  logic        last_column;
  logic [8:0]  low_code [2];
  logic [8:0]  high_code [2];
  logic [7:0]  coarse_centre [2];
  logic [5:0]  coarse_vref [2];
  logic [1:0]  slip_found;
  logic [7:0]  fine_first [2];
  logic [7:0]  fine_last [2];
  logic [1:0]  fine_active;
  logic [8:0]  fine_code [2];
  logic [7:0]  run_next [2];
  logic [7:0]  best_centre [2];
  logic [3:0]  tap_sum [16];
  logic        tap_last;
  logic [7:0]  tap_clean [16];
  logic [7:0]  lane_clean;
  logic [4:0]  tap_choice;

  // re-centring walk
  walk_t       walk [2];
  logic [7:0]  walk_code [2];
  logic [7:0]  walk_low [2];
  logic [7:0]  walk_high [2];
  logic [1:0]  walk_hopped;
  logic [1:0]  walk_keep;
  logic [1:0]  walk_clean;
  logic        walk_side;      // 0: VREF - RECENTRE_VREF, 1: VREF + RECENTRE_VREF
  logic        recentring;
  logic [7:0]  kept_delay [2];
  logic [5:0]  kept_vref [2];
  logic [7:0]  kept_slip;
  logic [1:0]  walk_pass;
  logic [1:0]  walk_active;
  logic [5:0]  walk_vref [2];
  logic [8:0]  walk_sum;
  logic [7:0]  walk_result [2];
  logic [2:0]  flag_index;

  // HELPERS
  // Longest run of clean taps, the first on a tie: {found, touches 0 or 7, centre}.
  function automatic logic [4:0] pick_tap(input logic [7:0] clean);
    logic [2:0] start_at, best_at, centre;
    logic [3:0] run_len, best_run;
    logic       at_end;
    run_len  = '0;
    best_run = '0;
    start_at = '0;
    best_at  = '0;
    for (int t = 0; t < 8; t++) begin
      if (clean[t]) begin
        if (run_len == 4'd0) start_at = 3'(t);
        run_len = run_len + 4'd1;
        if (run_len > best_run) begin
          best_run = run_len;
          best_at  = start_at;
        end
      end else begin
        run_len = '0;
      end
    end
    centre = 3'(({1'b0, best_at} + {1'b0, best_at} + best_run - 4'd1) >> 1);
    at_end = (best_at == 3'd0) || ({1'b0, best_at} + best_run == 4'd8);
    if (best_run == 4'd0)
      return {2'b00, 3'd2};
    return {1'b1, at_end, centre};
  endfunction

  // An incomplete read counts as 15 errors.
  function automatic logic [3:0] saturate_add(input logic [3:0] total, input logic [7:0] more);
    logic [4:0] sum;
    sum = {1'b0, total} + {1'b0, more[3:0]};
    return (sum[4] || more[7:4] != 4'd0) ? 4'hf : sum[3:0];
  endfunction

  function automatic logic [14:0] limit(input logic [2:0] step_group);
    case (step_group)
      3'(ZQ):       return 15'(ZQ_TIMEOUT);
      3'(TRIM):     return 15'(TRIM_TIMEOUT);
      3'(GATE):     return 15'(GATE_TIMEOUT);
      3'(SCAN):     return 15'(SCAN_TIMEOUT);
      3'(RECENTRE): return 15'(RECENTRE_TIMEOUT);
      default:      return 15'(DFE_TIMEOUT);
    endcase
  endfunction

  // A full read of both bytes at the trained gate offsets.
  task automatic launch_read(input logic pattern);
    burst_kind    <= 2'd0;
    burst_pattern <= pattern;
    burst_start   <= 1'b1;
  endtask

  always_comb begin
    budget = limit(group);
    flag_index = (group == 3'(RECENTRE)) ? 3'(DFE) : group;
  end

  // A byte passes when every lane is clean and every expected bit was seen.
  always_comb begin
    for (int b = 0; b < 2; b++) begin
      read_whole[b] = (nibbles[5*b +: 5] == FULL_READ);
      scan_pass[b] = read_whole[b] && (checked[7*b +: 7] == SCAN_CHECKED);
      slip_pass[b] = read_whole[b] && (checked[7*b +: 7] == 7'd64);
      for (int l = 0; l < 8; l++)
        if (errors[(8*b + l)*8 +: 8] != 8'd0) begin
          scan_pass[b] = 1'b0;
          slip_pass[b] = 1'b0;
        end
    end
  end

  // REGION OF THE COARSE SCAN
  // A region starting in the lowest column is incomplete and skipped. A region ends at a column
  // with no passing point that touches its last column. Rows are read in rising order, so a column's
  // lowest and highest passing rows are its first and last.
  always_comb begin
    last_column = (column == 5'd31) || ({1'b0, delay_min} + {1'b0, column, 3'b000} + 9'd8 > 9'd255);
    for (int b = 0; b < 2; b++) begin
      pass_seen[b]    = column_pass[b] || scan_pass[b];
      overlap_seen[b] = column_overlap[b] || (scan_pass[b] && row_pass[b][row]);
      first_row[b]    = column_pass[b] ? column_low[b] : row;
      last_row[b]     = scan_pass[b] ? row : column_high[b];
      region_next[b]  = region[b];
      case (region[b])
        SEEK:    if (pass_seen[b]) begin
                   if (column == 5'd0) region_next[b] = SKIP;
                   else                region_next[b] = INSIDE;
                 end
        SKIP:    if (!pass_seen[b]) region_next[b] = SEEK;
        INSIDE:  if (!overlap_seen[b]) region_next[b] = FOUND;
        default: ;
      endcase
    end
  end

  // CENTRES AND CHOICES
  always_comb begin
    for (int b = 0; b < 2; b++) begin
      low_code[b]      = {1'b0, delay_min} + {1'b0, region_low[b], 3'b000};
      high_code[b]     = {1'b0, delay_min} + {1'b0, region_high[b], 3'b000};
      coarse_centre[b] = 8'((low_code[b] + high_code[b]) >> 1);
      coarse_vref[b]   = 6'(({2'b00, row_low[b]} + {2'b00, row_high[b]}) << 1);
    end
    slip_found = byte_done | slip_pass;
    for (int b = 0; b < 2; b++) begin
      if (step == S_FINE_DELAY) begin
        fine_first[b] = (low_code[b] > 9'd7) ? 8'(low_code[b] - 9'd7) : 8'd0;
        fine_last[b]  = (high_code[b] + 9'd7 > 9'd255) ? 8'd255 : 8'(high_code[b] + 9'd7);
      end else begin
        fine_first[b] = ({row_low[b], 2'b00} > 6'd3) ? {2'b00, {row_low[b], 2'b00} - 6'd3} : 8'd0;
        fine_last[b]  = ({row_high[b], 2'b00} > 6'd60) ? 8'd63 : {2'b00, {row_high[b], 2'b00} + 6'd3};
      end
      fine_code[b]   = {1'b0, fine_first[b]} + fine_index;
      fine_active[b] = byte_good[b] && (fine_code[b] <= {1'b0, fine_last[b]});
      run_next[b]    = run_length[b] + 8'd1;
      best_centre[b] = best_start[b] + ((best_length[b] - 8'd1) >> 1);
    end
  end

  // DFE RECORD AND PICK
  always_comb begin
    tap_last = (burst_index == 3'(DFE_BURSTS - 1)) && (vref_trial == 2'd2);
    for (int l = 0; l < 16; l++) begin
      tap_sum[l] = saturate_add(dfe_record[l][31:28],
                                (read_whole[l/8] && checked[7*(l/8) +: 7] == DFE_CHECKED)
                                    ? errors[8*l +: 8] : 8'hff);
      for (int t = 0; t < 8; t++)
        tap_clean[l][t] = (dfe_record[l][4*t +: 4] == 4'd0);
      dfe_errors[32*l +: 32] = dfe_record[l];
    end
    lane_clean = '0;
    for (int l = 0; l < 16; l++)
      if (pick_lane == 4'(l)) lane_clean = tap_clean[l];
    tap_choice = pick_tap(lane_clean);
  end

  always_comb begin
    for (int b = 0; b < 2; b++) begin
      walk_pass[b]   = scan_pass[b] && (walk_clean[b] || !walk_side);
      walk_active[b] = (walk[b] != W_END);
      walk_sum = {1'b0, walk_low[b]} + {1'b0, walk_high[b]};
      if (walk_keep[b] || walk_low[b] <= delay_min || walk_high[b] == LAST_CODE)
        walk_result[b] = kept_delay[b];
      else
        walk_result[b] = walk_sum[8:1];
      if (!walk_side)
        walk_vref[b] = (kept_vref[b] > 6'(RECENTRE_VREF)) ? kept_vref[b] - 6'(RECENTRE_VREF) : 6'd0;
      else
        walk_vref[b] = (kept_vref[b] < 6'(63 - RECENTRE_VREF)) ? kept_vref[b] + 6'(RECENTRE_VREF) : 6'd63;
    end
  end

  // READ REQUEST
  // The burst engine takes these on the cycle after burst_start, while the step that asked for the read is
  // still current, so they follow the step in place of being held. A fine scan repeats the coarse scan's
  // read, and the toggles and the gate window of the slicer trim leave the window fields unused.
  always_comb begin
    burst_open0   = gate_offset[9:0];
    burst_close0  = gate_offset[9:0] + 10'(READ_GATE_UI);
    burst_open1   = gate_offset[19:10];
    burst_close1  = gate_offset[19:10] + 10'(READ_GATE_UI);
    burst_expect  = FULL_READ;
    burst_order15 = 1'b1;
    burst_seeded  = 1'b0;
    burst_start0  = SCAN_START;
    burst_start1  = SCAN_START;
    burst_length  = SCAN_LENGTH;
    case (step)
      S_SLICER: begin
        burst_open0  = 10'(TRIM_OPEN_UI);
        burst_close0 = 10'(TRIM_CLOSE_UI);
        burst_open1  = 10'(TRIM_OPEN_UI);
        burst_close1 = 10'(TRIM_CLOSE_UI);
        burst_expect = TRIM_NIBBLES;
        burst_length = '0;
      end
      S_GATE: begin
        burst_open0  = gate_try[0];
        burst_close0 = gate_min + 10'(GATE_CLOSE_UI);
        burst_open1  = gate_try[1];
        burst_close1 = gate_min + 10'(GATE_CLOSE_UI);
        burst_length = '0;
      end
      S_DFE: begin
        burst_start0 = {3'd0, slip[3:0]};
        burst_start1 = {3'd0, slip[7:4]};
        burst_length = 7'd64;
      end
      S_SLIP: begin
        burst_order15 = 1'b0;
        burst_seeded  = 1'b1;
        burst_start0  = {3'd0, candidate};
        burst_start1  = {3'd0, candidate};
        burst_length  = 7'd64;
      end
      default: ;
    endcase
  end

  assign status = {done, busy, 2'd0, slip_missing, dfe_edge, timeout_flags, fail_flags};
  assign step_timeout = busy && step != S_ABORT && step != S_DONE && timer == 15'd0;

  // A DFE time-out leaves the recorded taps high in the record. They are shifted down to their own places
  // while the abort and done steps run, which last at least the six cycles that one recorded tap needs.
  assign record_align = (group == 3'(DFE)) && (step_timeout || step == S_ABORT || step == S_DONE) &&
                        tap_trial != 3'd0 && tap_trial != 3'd7;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step          <= S_IDLE;
      sub           <= SETUP;
      group         <= '0;
      timer         <= '0;
      fail_flags    <= '0;
      timeout_flags <= '0;
      dfe_edge      <= 1'b0;
      slip_missing  <= 1'b0;
      wait_count    <= '0;
      abort_phase   <= '0;
      toggle_on     <= 1'b0;
      settle_needed <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      train_cycles  <= '0;
      zq_start      <= 1'b0;
      zq_abort      <= 1'b0;
      burst_start   <= 1'b0;
      burst_kind    <= '0;
      burst_pattern <= 1'b0;
      slc_trim      <= {64{6'd32}};
      slc_cal       <= '0;
      cal_sel       <= '0;
      vref_base     <= {2{VREF_RESET}};
      vref_trial    <= 2'd1;
      taps          <= {16{3'd2}};
      dly_code      <= '0;
      rx_trim       <= {2{5'd16}};
      rx_cal        <= '0;
      gate_offset   <= {2{GATE_RESET}};
      slip          <= {2{SLIP_RESET}};
      dfe_recorded  <= '0;
      bit_index     <= '0;
      trim_pointer  <= '0;
      low_pass      <= 1'b0;
      trim_blind    <= '0;
      byte_done     <= '0;
      byte_fine     <= '0;
      byte_good     <= '0;
      gate_seen     <= '0;
      column        <= '0;
      row           <= '0;
      fine_index    <= '0;
      candidate     <= '0;
      tap_trial     <= '0;
      burst_index   <= '0;
      walk_hopped   <= '0;
      walk_keep     <= '0;
      walk_clean    <= '0;
      walk_side     <= 1'b0;
      recentring    <= 1'b0;
      for (int b = 0; b < 2; b++) begin
        walk[b]      <= W_END;
        walk_code[b] <= '0;
        walk_low[b]  <= '0;
        walk_high[b] <= '0;
        region[b]    <= SEEK;
        gate_try[b]  <= '0;
        gate_full[b] <= '0;
        gate_stop[b] <= '0;
      end
    end else begin
      zq_start    <= 1'b0;
      zq_abort    <= 1'b0;
      burst_start <= 1'b0;
      if (timer != 15'd0)
        timer <= timer - 15'd1;
      if (busy && train_cycles != 16'hffff)
        train_cycles <= train_cycles + 16'd1;
      if (record_align)
        tap_trial <= tap_trial + 3'd1;

      // STEP TIME-OUT
      if (step_timeout) begin
        timeout_flags[flag_index] <= 1'b1;
        zq_abort    <= (group == 3'(ZQ));
        abort_phase <= '0;
        wait_count  <= '0;
        step        <= S_ABORT;
      end else begin
        case (step)
          S_IDLE: if (start) begin
            busy          <= 1'b1;
            done          <= 1'b0;
            train_cycles  <= '0;
            fail_flags    <= '0;
            timeout_flags <= '0;
            dfe_edge      <= 1'b0;
            slip_missing  <= 1'b0;
            recentring    <= 1'b0;
            slc_trim      <= {64{6'd32}};
            vref_base     <= {2{VREF_RESET}};
            vref_trial    <= 2'd1;
            taps          <= {16{3'd2}};
            dly_code      <= '0;
            rx_trim       <= {2{5'd16}};
            gate_offset   <= {2{GATE_RESET}};
            slip          <= {2{SLIP_RESET}};
            dfe_recorded  <= '0;
            group         <= 3'(ZQ);
            timer         <= limit(3'(ZQ));
            zq_start      <= 1'b1;
            wait_count    <= '0;
            step          <= S_ZQ;
          end

          // ZQ CALIBRATION
          S_ZQ: begin
            if (wait_count != 4'd2) begin
              wait_count <= wait_count + 4'd1;
            end else if (!zq_busy) begin
              fail_flags[ZQ] <= zq_fail;
              step <= S_ENTER_TRIM;
            end
          end

          // RECEIVER TRIM
          S_ENTER_TRIM: begin
            group      <= 3'(TRIM);
            timer      <= limit(3'(TRIM));
            rx_cal     <= 2'b11;
            rx_trim    <= {2{5'b10000}};
            bit_index  <= 3'd4;
            wait_count <= '0;
            step       <= S_RX;
          end

          // A higher receiver code moves its net offset down, so a negative output clears the bit.
          S_RX: begin
            wait_count <= wait_count + 4'd1;
            if (wait_count == 4'(RX_SETTLE_CYCLES)) begin
              wait_count <= '0;
              for (int b = 0; b < 2; b++) begin
                if (!rx_static[b])
                  rx_trim[5*b + bit_index] <= 1'b0;
                if (bit_index != 3'd0)
                  rx_trim[5*b + bit_index - 1] <= 1'b1;
              end
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
              end else begin
                sub  <= SETUP;
                step <= S_TOGGLE_ON;
              end
            end
          end

          S_TOGGLE_ON: begin
            if (sub == SETUP) begin
              rx_cal <= 2'b00;
              for (int b = 0; b < 2; b++)
                if (rx_trim[5*b +: 5] == 5'd0 || rx_trim[5*b +: 5] == 5'd31) begin
                  rx_trim[5*b +: 5] <= 5'd16;
                  fail_flags[TRIM]  <= 1'b1;
                end
              burst_kind  <= 2'd2;
              burst_start <= 1'b1;
              toggle_on   <= 1'b1;
              sub         <= WAIT;
            end else if (burst_done) begin
              wait_count <= '0;
              step       <= S_TOGGLE_WAIT;
            end
          end

          S_TOGGLE_WAIT: begin
            wait_count <= wait_count + 4'd1;
            if (wait_count == 4'(TOGGLE_WAIT_CYCLES - 1)) begin
              slc_cal    <= 16'hffff;
              cal_sel    <= 4'b1111;
              low_pass     <= 1'b0;
              trim_pointer <= 6'b100000;
              trim_blind   <= '0;
              for (int l = 0; l < 16; l++) begin
                slc_trim[24*l +: 6]      <= 6'b100000;
                slc_trim[24*l + 12 +: 6] <= 6'b100000;
              end
              sub  <= SETUP;
              step <= S_SLICER;
            end
          end

          // SLICER TRIM
          // A higher code raises the threshold, so more ones than half keeps the bit. Slicer s of a lane
          // sits at bit 6s (e_hi, e_lo, o_hi, o_lo), and a pass trims the high or the low pair.
          S_SLICER: begin
            if (sub == SETUP) begin
              burst_kind   <= 2'd1;
              burst_start  <= 1'b1;
              sub          <= WAIT;
            end else if (burst_done) begin
              for (int b = 0; b < 2; b++)
                if (nibbles[5*b +: 5] < TRIM_NIBBLES) trim_blind[b] <= 1'b1;
              for (int l = 0; l < 16; l++)
                for (int s = 0; s < 4; s++)
                  if (low_pass == s[0]) begin
                    for (int k = 0; k < 6; k++) begin
                      if (trim_pointer[k] && ((s < 2) ? ones_even[7*l +: 7] : ones_odd[7*l +: 7]) <= TRIM_HALF)
                        slc_trim[24*l + 6*s + k] <= 1'b0;
                      if (k < 5 && trim_pointer[(k + 1) % 6])
                        slc_trim[24*l + 6*s + k] <= 1'b1;
                    end
                  end else if (trim_pointer[0] && !low_pass) begin
                    slc_trim[24*l + 6*s +: 6] <= 6'b100000;
                  end
              sub <= SETUP;
              if (!trim_pointer[0]) begin
                trim_pointer <= trim_pointer >> 1;
              end else if (!low_pass) begin
                low_pass     <= 1'b1;
                cal_sel      <= 4'b1010;
                trim_pointer <= 6'b100000;
              end else begin
                step <= S_TOGGLE_OFF;
              end
            end
          end

          // A slicer at either end of its range, or a byte that saw no strobe, keeps code 32.
          S_TOGGLE_OFF: begin
            if (sub == SETUP) begin
              slc_cal <= '0;
              cal_sel <= '0;
              for (int l = 0; l < 16; l++)
                for (int s = 0; s < 4; s++)
                  if (trim_blind[l / 8] || slc_trim[24*l + 6*s +: 6] == 6'd0 ||
                      slc_trim[24*l + 6*s +: 6] == 6'd63) begin
                    slc_trim[24*l + 6*s +: 6] <= 6'd32;
                    fail_flags[TRIM] <= 1'b1;
                  end
              burst_kind  <= 2'd3;
              burst_start <= 1'b1;
              sub         <= WAIT;
            end else if (burst_done) begin
              toggle_on <= 1'b0;
              step      <= S_ENTER_GATE;
            end
          end

          // READ GATE
          S_ENTER_GATE: begin
            group        <= 3'(GATE);
            timer        <= limit(3'(GATE));
            gate_try[0]  <= gate_min;
            gate_try[1]  <= gate_min;
            gate_seen    <= '0;
            byte_done    <= '0;
            byte_fine    <= '0;
            sub          <= SETUP;
            step         <= S_GATE;
          end

          // Steps of 4 UI until a READ loses strobe edges, then 1 UI steps after the last full one.
          S_GATE: begin
            if (sub == SETUP) begin
              if (byte_done == 2'b11) begin
                step <= S_GATE_END;
              end else begin
                burst_kind    <= 2'd0;
                burst_pattern <= 1'b0;
                burst_start   <= 1'b1;
                sub           <= WAIT;
              end
            end else if (burst_done) begin
              sub <= SETUP;
              for (int b = 0; b < 2; b++) begin
                if (!byte_done[b]) begin
                  if (read_whole[b]) begin
                    gate_seen[b] <= 1'b1;
                    gate_full[b] <= gate_try[b];
                    if (!byte_fine[b]) begin
                      if (gate_try[b] + 10'd4 > gate_min + 10'(GATE_SPAN_UI))
                        byte_done[b] <= 1'b1;
                      else
                        gate_try[b] <= gate_try[b] + 10'd4;
                    end else if (gate_try[b] + 10'd1 == gate_stop[b]) begin
                      byte_done[b] <= 1'b1;
                    end else begin
                      gate_try[b] <= gate_try[b] + 10'd1;
                    end
                  end else if (gate_seen[b] && !byte_fine[b]) begin
                    byte_fine[b] <= 1'b1;
                    gate_stop[b] <= gate_try[b];
                    gate_try[b]  <= gate_full[b] + 10'd1;
                    if (gate_full[b] + 10'd1 == gate_try[b])
                      byte_done[b] <= 1'b1;
                  end else begin
                    byte_done[b] <= 1'b1;
                  end
                end
              end
            end
          end

          // A byte that never lost an edge, or never had them all, keeps the reset offset.
          S_GATE_END: begin
            for (int b = 0; b < 2; b++) begin
              if (byte_fine[b]) begin
                gate_offset[10*b +: 10] <= gate_full[b] - 10'(GATE_EARLY_UI);
              end else begin
                gate_offset[10*b +: 10] <= GATE_RESET;
                fail_flags[GATE] <= 1'b1;
              end
            end
            step <= S_ENTER_SCAN;
          end

          // RX DELAY AND VREF SCAN
          S_ENTER_SCAN: begin
            group      <= 3'(SCAN);
            timer      <= limit(3'(SCAN));
            column     <= '0;
            row        <= '0;
            region[0]  <= SEEK;
            region[1]  <= SEEK;
            sub        <= SETUP;
            step       <= S_COARSE;
          end

          // Reads every 8th delay code and every 4th VREF code, column by column, and stops once
          // both bytes have closed a region.
          S_COARSE: begin
            case (sub)
              SETUP: begin
                dly_code      <= {2{delay_min + {column, 3'b000}}};
                vref_base     <= {2{row, 2'b00}};
                settle_needed <= (vref_base != {2{row, 2'b00}});
                wait_count    <= '0;
                sub           <= SETTLE;
              end
              SETTLE: begin
                wait_count <= wait_count + 4'd1;
                if (!settle_needed || wait_count == 4'(VREF_SETTLE_CYCLES - 1)) sub <= LAUNCH;
              end
              LAUNCH: begin
                launch_read(1'b1);
                sub <= WAIT;
              end
              default: if (burst_done) begin
                sub <= SETUP;
                row <= row + 4'd1;
                if (row == 4'd15) begin
                  region[0] <= region_next[0];
                  region[1] <= region_next[1];
                  column <= column + 5'd1;
                  if (last_column || (region_next[0] == FOUND && region_next[1] == FOUND))
                    step <= S_COARSE_END;
                end
              end
            endcase
          end

          // Centre of each byte's region, and the fine delay range around it.
          S_COARSE_END: begin
            for (int b = 0; b < 2; b++) begin
              byte_good[b] <= (region[b] == FOUND);
              if (region[b] == FOUND) begin
                dly_code[8*b +: 8]  <= coarse_centre[b];
                vref_base[6*b +: 6] <= coarse_vref[b];
              end else begin
                fail_flags[SCAN]    <= 1'b1;
                dly_code[8*b +: 8]  <= '0;
                vref_base[6*b +: 6] <= VREF_RESET;
              end
            end
            fine_index <= '0;
            sub        <= SETUP;
            step       <= S_FINE_DELAY;
          end

          // FINE DELAY ALONG THE CENTRE ROW
          S_FINE_DELAY, S_FINE_VREF: begin
            case (sub)
              SETUP: begin
                if (byte_good == 2'b00 ||
                    ((!byte_good[0] || !fine_active[0]) &&
                     (!byte_good[1] || !fine_active[1]))) begin
                  if (step == S_FINE_DELAY) step <= S_FINE_DELAY_END;
                  else                      step <= S_FINE_VREF_END;
                end else begin
                  settle_needed <= 1'b0;
                  for (int b = 0; b < 2; b++)
                    if (fine_active[b]) begin
                      if (step == S_FINE_DELAY) begin
                        dly_code[8*b +: 8] <= fine_code[b][7:0];
                      end else begin
                        vref_base[6*b +: 6] <= fine_code[b][5:0];
                        settle_needed       <= 1'b1;
                      end
                    end
                  wait_count <= '0;
                  sub        <= SETTLE;
                end
              end
              SETTLE: begin
                wait_count <= wait_count + 4'd1;
                if (!settle_needed || wait_count == 4'(VREF_SETTLE_CYCLES - 1)) sub <= LAUNCH;
              end
              LAUNCH: begin
                burst_start <= 1'b1;
                sub         <= WAIT;
              end
              default: if (burst_done) begin
                fine_index <= fine_index + 9'd1;
                sub        <= SETUP;
              end
            endcase
          end

          // Centre of the longest clean delay run, then the VREF range at that delay.
          S_FINE_DELAY_END: begin
            for (int b = 0; b < 2; b++) begin
              if (byte_good[b]) begin
                dly_code[8*b +: 8]  <= (best_length[b] != 8'd0) ? best_centre[b] : coarse_centre[b];
                vref_base[6*b +: 6] <= coarse_vref[b];
              end
            end
            fine_index <= '0;
            sub        <= SETUP;
            step       <= S_FINE_VREF;
          end

          S_FINE_VREF_END: begin
            for (int b = 0; b < 2; b++)
              if (byte_good[b])
                vref_base[6*b +: 6] <= (best_length[b] != 8'd0) ? best_centre[b][5:0] : coarse_vref[b];
            candidate <= '0;
            byte_done <= '0;
            sub       <= SETUP;
            step      <= S_SLIP;
          end

          // BIT SLIP
          // PRBS-7 from each lane's seed, tried at every start decision until all lanes match.
          S_SLIP: begin
            case (sub)
              SETUP: begin
                wait_count <= '0;
                sub        <= SETTLE;
              end
              SETTLE: begin
                wait_count <= wait_count + 4'd1;
                if (wait_count == 4'(VREF_SETTLE_CYCLES - 1)) sub <= LAUNCH;
              end
              LAUNCH: begin
                launch_read(1'b0);
                sub <= WAIT;
              end
              default: if (burst_done) begin
                for (int b = 0; b < 2; b++)
                  if (!byte_done[b] && slip_pass[b])
                    slip[4*b +: 4] <= candidate;
                byte_done <= slip_found;
                candidate <= candidate + 4'd1;
                sub       <= LAUNCH;
                if (slip_found == 2'b11 || candidate == SLIP_LAST) begin
                  for (int b = 0; b < 2; b++)
                    if (!slip_found[b]) begin
                      slip[4*b +: 4]   <= SLIP_RESET;
                      slip_missing     <= 1'b1;
                      fail_flags[SCAN] <= 1'b1;
                    end
                  if (recentring) step <= S_DONE;
                  else            step <= S_ENTER_DFE;
                end
              end
            endcase
          end

          // DFE SWEEP
          S_ENTER_DFE: begin
            group       <= 3'(DFE);
            timer       <= limit(3'(DFE));
            tap_trial   <= '0;
            vref_trial  <= '0;
            burst_index <= '0;
            sub         <= SETUP;
            step        <= S_DFE;
          end

          // Every tap at VREF - 2, VREF and VREF + 2, with each lane's errors summed over the tap's reads.
          S_DFE: begin
            case (sub)
              SETUP: begin
                taps       <= {16{tap_trial}};
                wait_count <= '0;
                if (burst_index == 3'd0) sub <= SETTLE;
                else                     sub <= LAUNCH;
              end
              SETTLE: begin
                wait_count <= wait_count + 4'd1;
                if (wait_count == 4'(VREF_SETTLE_CYCLES - 1)) sub <= LAUNCH;
              end
              LAUNCH: begin
                launch_read(1'b1);
                sub <= WAIT;
              end
              default: if (burst_done) begin
                for (int t = 0; t < 8; t++)
                  if (tap_last && tap_trial == 3'(t)) dfe_recorded[t] <= 1'b1;
                sub <= SETUP;
                if (burst_index != 3'(DFE_BURSTS - 1)) begin
                  burst_index <= burst_index + 3'd1;
                end else begin
                  burst_index <= '0;
                  if (vref_trial != 2'd2) begin
                    vref_trial <= vref_trial + 2'd1;
                  end else begin
                    vref_trial <= '0;
                    tap_trial  <= tap_trial + 3'd1;
                    if (tap_trial == 3'd7) begin
                      vref_trial <= 2'd1;
                      step       <= S_DFE_PICK;
                    end
                  end
                end
              end
            endcase
          end

          // One lane a cycle.
          S_DFE_PICK: begin
            for (int l = 0; l < 16; l++)
              if (pick_lane == 4'(l)) taps[3*l +: 3] <= tap_choice[2:0];
            if (!tap_choice[4]) fail_flags[DFE] <= 1'b1;
            if (tap_choice[3])  dfe_edge <= 1'b1;
            if (pick_lane == 4'd15) step <= S_ENTER_RECENTRE;
          end

          // DELAY RE-CENTRING
          // The fine delay scan ran with the tap at 2, which centres on the eye without the DFE. With the
          // chosen taps each byte walks down and then up from its code until a read fails at VREF moved
          // RECENTRE_VREF codes either way, which stands in for the noise at 1e-12, and takes the centre.
          S_ENTER_RECENTRE: begin
            group       <= 3'(RECENTRE);
            timer       <= limit(3'(RECENTRE));
            walk_hopped <= '0;
            walk_clean  <= '0;
            walk_side   <= 1'b0;
            for (int b = 0; b < 2; b++) begin
              walk_code[b]  <= dly_code[8*b +: 8];
              walk_low[b]   <= dly_code[8*b +: 8];
              walk_high[b]  <= dly_code[8*b +: 8];
              if (byte_good[b]) walk[b] <= W_START;
              else              walk[b] <= W_END;
              walk_keep[b]  <= !byte_good[b];
            end
            sub  <= SETUP;
            step <= S_RECENTRE;
          end

          S_RECENTRE: begin
            case (sub)
              SETUP: begin
                if (walk[0] == W_END && walk[1] == W_END) begin
                  step <= S_RECENTRE_END;
                end else begin
                  for (int b = 0; b < 2; b++)
                    if (walk[b] != W_END) begin
                      dly_code[8*b +: 8]  <= walk_code[b];
                      vref_base[6*b +: 6] <= walk_vref[b];
                    end
                  wait_count <= '0;
                  sub        <= SETTLE;
                end
              end
              SETTLE: begin
                wait_count <= wait_count + 4'd1;
                if (wait_count == 4'(VREF_SETTLE_CYCLES - 1)) sub <= LAUNCH;
              end
              LAUNCH: begin
                launch_read(1'b1);
                sub <= WAIT;
              end
              default: if (burst_done) begin
                sub <= SETUP;
                // The second VREF side is skipped when every walking byte already failed.
                if (!walk_side && (scan_pass & walk_active) != 2'b00) begin
                  walk_side  <= 1'b1;
                  walk_clean <= scan_pass;
                end else begin
                  walk_side <= 1'b0;
                  for (int b = 0; b < 2; b++) begin
                    case (walk[b])
                      // A code that fails with the chosen taps leaves the byte as it was.
                      W_START: if (!walk_pass[b]) begin
                        walk_keep[b] <= 1'b1;
                        walk[b]      <= W_END;
                      end else if (walk_code[b] > delay_min) begin
                        walk[b]      <= W_DOWN;
                        walk_code[b] <= walk_code[b] - 8'd1;
                      end else if (walk_code[b] == LAST_CODE) begin
                        walk[b] <= W_END;
                      end else begin
                        walk[b]      <= W_UP;
                        walk_code[b] <= walk_code[b] + 8'd1;
                      end
                      W_DOWN: if (walk_pass[b] && walk_code[b] > delay_min) begin
                        walk_low[b]  <= walk_code[b];
                        walk_code[b] <= walk_code[b] - 8'd1;
                      end else begin
                        if (walk_pass[b]) walk_low[b] <= walk_code[b];
                        if (walk_high[b] == LAST_CODE) begin
                          walk[b] <= W_END;
                        end else begin
                          walk[b]      <= W_UP;
                          walk_code[b] <= walk_high[b] + 8'd1;
                        end
                      end
                      W_UP: if (walk_pass[b]) begin
                        walk_high[b] <= walk_code[b];
                        if (walk_code[b] == LAST_CODE) walk[b] <= W_END;
                        else walk_code[b] <= walk_code[b] + 8'd1;
                      end else if (walk_code[b] != LAST_CODE &&
                                   ((!walk_hopped[b] && walk_low[b] <= delay_min) ||
                                    (walk_hopped[b] &&
                                     {1'b0, walk_high[b]} < {1'b0, walk_low[b]} + 9'(RECENTRE_MIN_RUN - 1)))) begin
                        // The run reaches the lowest code, so its lower edge is unseen: move on to the
                        // next eye up, skipping runs too short to be more than the fringe of an edge.
                        walk_hopped[b] <= 1'b1;
                        walk[b]        <= W_SEEK;
                        walk_code[b]   <= walk_code[b] + 8'd1;
                      end else begin
                        walk[b] <= W_END;
                      end
                      W_SEEK: if (walk_pass[b]) begin
                        walk_low[b]  <= walk_code[b];
                        walk_high[b] <= walk_code[b];
                        if (walk_code[b] == LAST_CODE) walk[b] <= W_END;
                        else begin
                          walk[b]      <= W_UP;
                          walk_code[b] <= walk_code[b] + 8'd1;
                        end
                      end else if (walk_code[b] == LAST_CODE) begin
                        walk_keep[b] <= 1'b1;
                        walk[b]      <= W_END;
                      end else begin
                        walk_code[b] <= walk_code[b] + 8'd1;
                      end
                      default: ;
                    endcase
                  end
                end
              end
            endcase
          end

          // A run that touches either end of the range is incomplete and leaves the byte as it was. A
          // moved code may have moved the bit slip by a UI, so the slip search runs again.
          S_RECENTRE_END: begin
            for (int b = 0; b < 2; b++) begin
              vref_base[6*b +: 6] <= kept_vref[b];
              dly_code[8*b +: 8]  <= walk_result[b];
            end
            candidate  <= '0;
            byte_done  <= '0;
            recentring <= 1'b1;
            sub        <= SETUP;
            if (walk_result[0] == kept_delay[0] && walk_result[1] == kept_delay[1]) step <= S_DONE;
            else                                                                    step <= S_SLIP;
          end

          S_DONE: begin
            busy <= 1'b0;
            done <= 1'b1;
            step <= S_IDLE;
          end

          // TIME-OUT: let the current read end, stop the strobe, restore the step's reset codes.
          S_ABORT: begin
            case (abort_phase)
              2'd0: begin
                wait_count <= wait_count + 4'd1;
                if (wait_count == 4'd2) abort_phase <= 2'd1;
              end
              2'd1: if (!burst_busy && !zq_busy) begin
                if (toggle_on) begin
                  burst_kind  <= 2'd3;
                  burst_start <= 1'b1;
                  wait_count  <= '0;
                  abort_phase <= 2'd2;
                end else begin
                  abort_phase <= 2'd3;
                end
              end
              2'd2: begin
                if (wait_count != 4'd2)
                  wait_count <= wait_count + 4'd1;
                else if (!burst_busy) begin
                  toggle_on   <= 1'b0;
                  abort_phase <= 2'd3;
                end
              end
              default: begin
                sub   <= SETUP;
                timer <= budget;
                case (group)
                  3'(ZQ): step <= S_ENTER_TRIM;
                  3'(TRIM): begin
                    slc_trim <= {64{6'd32}};
                    slc_cal  <= '0;
                    cal_sel  <= '0;
                    rx_trim  <= {2{5'd16}};
                    rx_cal   <= '0;
                    step     <= S_ENTER_GATE;
                  end
                  3'(GATE): begin
                    gate_offset <= {2{GATE_RESET}};
                    step        <= S_ENTER_SCAN;
                  end
                  3'(SCAN): begin
                    dly_code  <= '0;
                    vref_base <= {2{VREF_RESET}};
                    slip      <= {2{SLIP_RESET}};
                    step      <= S_ENTER_DFE;
                  end
                  3'(RECENTRE): begin
                    dly_code  <= {kept_delay[1], kept_delay[0]};
                    vref_base <= {kept_vref[1], kept_vref[0]};
                    slip      <= kept_slip;
                    step      <= S_DONE;
                  end
                  default: begin
                    taps       <= {16{3'd2}};
                    vref_trial <= 2'd1;
                    step       <= S_DONE;
                  end
                endcase
              end
            endcase
          end

          default: step <= S_IDLE;
        endcase
      end
    end
  end

  // RESULTS OF THE SEARCHES
  // These flops have no reset: every step writes them before it reads them.
  always_ff @(posedge clk) begin
    if (!step_timeout) begin
      case (step)
        S_COARSE: if (sub == WAIT && burst_done) begin
          // The last column's row is only read inside a region, which a whole column opens.
          for (int b = 0; b < 2; b++) begin
            row_pass[b][row]  <= scan_pass[b];
            column_pass[b]    <= (row != 4'd15) && pass_seen[b];
            column_overlap[b] <= (row != 4'd15) && overlap_seen[b];
            if (scan_pass[b]) begin
              column_high[b] <= row;
              if (!column_pass[b]) column_low[b] <= row;
            end
            if (row == 4'd15) begin
              if (region[b] == SEEK && region_next[b] == INSIDE) begin
                region_low[b]  <= column;
                region_high[b] <= column;
                row_low[b]     <= first_row[b];
                row_high[b]    <= last_row[b];
              end else if (region[b] == INSIDE && region_next[b] == INSIDE) begin
                region_high[b] <= column;
                if (first_row[b] < row_low[b]) row_low[b] <= first_row[b];
                if (last_row[b] > row_high[b]) row_high[b] <= last_row[b];
              end
            end
          end
        end

        S_ENTER_SCAN: begin
          column_pass    <= '0;
          column_overlap <= '0;
        end

        // The same clear as at S_FINE_DELAY_END. As one case item with it, the flow's synthesis mapped the
        // logic 167 cells larger (25,036 against 24,869), so the two items stay apart.
        S_COARSE_END: begin
          for (int b = 0; b < 2; b++) begin
            run_length[b]  <= '0;
            best_length[b] <= '0;
          end
        end

        S_FINE_DELAY, S_FINE_VREF: if (sub == WAIT && burst_done) begin
          for (int b = 0; b < 2; b++)
            if (fine_active[b]) begin
              if (scan_pass[b]) begin
                run_length[b] <= run_next[b];
                if (run_length[b] == 8'd0)
                  run_start[b] <= fine_code[b][7:0];
                if (run_next[b] > best_length[b]) begin
                  best_length[b] <= run_next[b];
                  best_start[b]  <= (run_length[b] == 8'd0) ? fine_code[b][7:0] : run_start[b];
                end
              end else begin
                run_length[b] <= '0;
              end
            end
        end

        S_FINE_DELAY_END: begin
          for (int b = 0; b < 2; b++) begin
            run_length[b]  <= '0;
            best_length[b] <= '0;
          end
        end

        S_ENTER_DFE: begin
          for (int l = 0; l < 16; l++)
            dfe_record[l][31:28] <= '0;
          pick_lane <= '0;
        end

        // Each lane's count of a tap is summed in the top field and shifted down after the tap's last
        // read. Tap 7 stays where it was summed, so a whole sweep leaves tap t in [4t +: 4].
        S_DFE: if (sub == WAIT && burst_done) begin
          for (int l = 0; l < 16; l++)
            if (tap_last && tap_trial != 3'd7) dfe_record[l] <= {4'd0, tap_sum[l], dfe_record[l][27:4]};
            else                               dfe_record[l][31:28] <= tap_sum[l];
        end

        S_DFE_PICK: pick_lane <= pick_lane + 4'd1;

        S_ENTER_RECENTRE: begin
          kept_slip <= slip;
          for (int b = 0; b < 2; b++) begin
            kept_delay[b] <= dly_code[8*b +: 8];
            kept_vref[b]  <= vref_base[6*b +: 6];
          end
        end

        default: ;
      endcase
    end

    // Fields above the recorded taps are left as they fall, because the read-back masks them.
    if (record_align)
      for (int l = 0; l < 16; l++)
        dfe_record[l] <= {4'd0, tap_sum[l], dfe_record[l][27:4]};
  end

endmodule
