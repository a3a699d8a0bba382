// =============================================================================
// rx_prbs.sv  -  self-synchronising PRBS7 checker
// =============================================================================
module rx_prbs #(
  parameter int LossFlips = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        count_enable,
  input  logic [15:0] word,
  output logic        locked,
  output logic        word_clean,
  output logic [15:0] errors
);

  logic [15:0] previous;
  logic        clean_before;
  logic [31:0] bits;
  logic [15:0] mismatch;
  logic [4:0]  flips;
  logic        quiet;

  // b[n] = b[n-6] xor b[n-7], bit 0 of a word the oldest
  assign bits = {word, previous};
  always_comb begin
    flips = '0;
    for (int n = 0; n < 16; n++) begin
      mismatch[n] = word[n] ^ bits[n+10] ^ bits[n+9];
      flips      += 5'(mismatch[n]);
    end
  end

  // An all-zero stream also satisfies the recurrence, but PRBS7 has no run
  // of 16 zeros, so a quiet word is never clean.
  assign quiet      = word == '0;
  assign word_clean = locked && mismatch == '0 && !quiet;

  // Lock after two clean words, lose it above LossFlips in one word. A
  // single bit error shows as three flips, so one error keeps the lock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous     <= '0;
      clean_before <= 1'b0;
      locked       <= 1'b0;
    end else begin
      previous     <= word;
      clean_before <= mismatch == '0 && !quiet;
      if (clean_before && mismatch == '0 && !quiet) locked <= 1'b1;
      else if (flips > 5'(LossFlips) || quiet)      locked <= 1'b0;
    end
  end

  // saturating count of flips while locked
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                   errors <= '0;
    else if (clear)                               errors <= '0;
    else if (count_enable && locked) begin
      if (errors > 16'hFFFF - 16'(flips))         errors <= 16'hFFFF;
      else                                        errors <= errors + 16'(flips);
    end
  end

endmodule
