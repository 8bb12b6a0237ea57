// PRBS-7 or PRBS-15 checker of one lane on aligned words, by syndrome ones or by data ones.
`timescale 1ps/1ps

module prbs_check (
    input  logic        clk,
    input  logic        clear,       // start of a burst
    input  logic        order15,
    input  logic        order7,      // from its own flop, and both orders low when counting ones
    input  logic        seeded,      // anchor word compared with the reference, PRBS-7 only
    input  logic        ones,        // count data ones, even bits in errors and odd bits in ones_odd
    input  logic        watch,       // taken at clear, the window fails unless its anchor word passes
    input  logic        anchor,      // data holds decisions 16 to 31
    input  logic [6:0]  reference,   // decisions 16 to 22 of the sequence from the lane's seed
    input  logic [15:0] data,        // bit 0 earliest
    input  logic        fresh,       // data holds a new word
    input  logic        stale,       // the complement of fresh, from its own flop
    input  logic [15:0] mask,        // bits counted
    output logic [7:0]  errors,      // count since clear, 255 for a window that fails its anchor word
    output logic [6:0]  ones_even,
    output logic [6:0]  ones_odd
);

  logic        previous;       // bit 15 of the last word
  logic [13:0] previous_pairs; // its pairs 16 to 29, the first six chosen by the order
  logic [29:0] pairs;          // bit j against bit j + 1 of the last and this word
  logic [15:0] syndrome;
  logic [15:0] counted;
  logic [3:0]  even_total, odd_total;
  logic [6:0]  count;
  logic        anchor_good;
  logic        failed;         // watched and its anchor word not yet passed

  // Three-bit groups first, then their low and high bits, which maps to fewer adders than a chain.
  function automatic logic [3:0] popcount8(input logic [7:0] value);
    logic [1:0] first [3];
    logic [1:0] low, high;
    first[0] = 2'(value[0]) + 2'(value[1]) + 2'(value[2]);
    first[1] = 2'(value[3]) + 2'(value[4]) + 2'(value[5]);
    first[2] = 2'(value[6]) + 2'(value[7]);
    low      = 2'(first[0][0]) + 2'(first[1][0]) + 2'(first[2][0]);
    high     = 2'(first[0][1]) + 2'(first[1][1]) + 2'(first[2][1]);
    return {1'b0, high, 1'b0} + {2'b00, low};
  endfunction

  // SYNDROME
  // Each bit against the bits 14 and 15 back, or 6 and 7 back, the earliest ones from the last word.
  // Both tap pairs are adjacent, so one stream of pair XORs serves both orders, and the pairs that lie
  // wholly in the last word are kept from it in place of its bits. Bits 0 to 5 take their pair from
  // the last word under either order, so that pair is chosen when it is stored.
  always_comb begin
    pairs[13:0] = previous_pairs;
    pairs[14]   = previous ^ data[0];
    for (int j = 15; j < 30; j++)
      pairs[j] = data[j - 15] ^ data[j - 14];
    for (int i = 0; i < 6; i++)
      syndrome[i] = data[i] ^ pairs[i];
    for (int i = 6; i < 16; i++)
      syndrome[i] = data[i] ^ ((order15 & pairs[i]) | (order7 & pairs[i + 8]));
  end

  // COUNT
  // With both orders low the syndrome is the data itself, which the ones counts take.
  assign counted = syndrome & mask;

  always_comb begin
    logic [7:0] even_bits, odd_bits;
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = counted[2*i];
      odd_bits[i]  = counted[2*i + 1];
    end
    even_total = popcount8(even_bits);
    odd_total  = popcount8(odd_bits);
  end

  // ANCHOR WORD
  // A zero syndrome leaves the window a PRBS run or all zeros. Self-seeded, one set bit among decisions
  // 16 to 30 rules out the zeros. Seeded, the state there must equal the seed's own sequence, which
  // the burst engine gives for PRBS-7 only, so a seeded PRBS-15 window always fails. The sequencer
  // seeds only PRBS-7 reads, and PRBS-15 references would cost about 1.1k cells.
  assign anchor_good = seeded ? (!order15 && data[6:0] == reference) : (data[14:0] != 15'd0);

  // LAST WORD
  // The hold is written as an AND-OR of two flop outputs rather than a mux, which maps to fewer cells.
  // The chosen pairs are cleared with the burst and, with both orders low, stay clear, so the ones
  // counts see the data alone.
  logic hold_chosen;

  assign hold_chosen = stale & !clear;

  always_ff @(posedge clk) begin
    previous             <= (fresh & data[15]) | (stale & previous);
    previous_pairs[5:0]  <= ({6{fresh & order15}} & pairs[21:16]) | ({6{fresh & order7}} & pairs[29:24]) |
                            ({6{hold_chosen}} & previous_pairs[5:0]);
    previous_pairs[13:6] <= ({8{fresh}} & pairs[29:22]) | ({8{stale}} & previous_pairs[13:6]);
  end

  // COUNTERS
  // The counters are cleared with every burst and read only at its end, so they need no reset. A
  // window holds at most 127 decisions, so the count cannot pass 127 and needs no saturation. The odd
  // ones count is read only after a ones window of 64 decisions, so it cannot pass 32 and takes six
  // bits. After a check window it holds the odd syndromes modulo 64, which nothing reads.
  always_ff @(posedge clk) begin
    if (clear) begin
      count    <= '0;
      ones_odd <= '0;
      failed   <= watch;
    end else begin
      count    <= count + {3'd0, even_total} + (ones ? 7'd0 : {3'd0, odd_total});
      ones_odd <= {1'b0, ones_odd[5:0] + {2'd0, odd_total}};
      if (anchor && anchor_good)
        failed <= 1'b0;
    end
  end

  assign errors    = failed ? 8'hff : {1'b0, count};
  assign ones_even = count;

endmodule
