// =============================================================================
// rx_dfe.sv  -  two-tap decision feedback, unrolled over the word
// =============================================================================
module rx_dfe (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic [16*12-1:0]   z,
  input  logic signed [6:0]  h1,
  input  logic signed [6:0]  h2,
  output logic [15:0]        decision,
  output logic [16*12-1:0]   y,
  output logic               last,
  output logic               before_last
);

  logic signed [11:0] offset    [4];
  logic signed [11:0] candidate [16][4];
  logic [7:0]         tail_decision [4];
  logic signed [11:0] tail_y        [4][8];

  // decisions of the word before, -1 after a restart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last        <= 1'b0;
      before_last <= 1'b0;
    end else begin
      last        <= restart ? 1'b0 : decision[15];
      before_last <= restart ? 1'b0 : decision[14];
    end
  end

  // y = z - h1 b1 - h2 b2 for each state {b1, b2}
  always_comb begin
    for (int state = 0; state < 4; state++)
      offset[state] = (state[1] ? -12'(h1) : 12'(h1)) + (state[0] ? -12'(h2) : 12'(h2));
    for (int n = 0; n < 16; n++)
      for (int state = 0; state < 4; state++)
        candidate[n][state] = $signed(z[12*n +: 12]) + offset[state];
  end

  // Symbols 8 to 15 are decided for all four states of (d7, d6) beside
  // symbols 0 to 7, so each half is a chain of eight selects.
  always_comb begin
    logic b1, b2;
    logic [1:0] select;

    // first half
    b1 = last;
    b2 = before_last;
    for (int n = 0; n < 8; n++) begin
      select          = {b1, b2};
      y[12*n +: 12]   = candidate[n][select];
      decision[n]     = ~candidate[n][select][11];
      b2              = b1;
      b1              = decision[n];
    end

    // second half, every state of (d7, d6)
    for (int state = 0; state < 4; state++) begin
      b1 = state[1];
      b2 = state[0];
      for (int n = 0; n < 8; n++) begin
        select                  = {b1, b2};
        tail_y[state][n]        = candidate[n+8][select];
        tail_decision[state][n] = ~candidate[n+8][select][11];
        b2                      = b1;
        b1                      = tail_decision[state][n];
      end
    end

    // one select
    select         = {decision[7], decision[6]};
    decision[15:8] = tail_decision[select];
    for (int n = 0; n < 8; n++)
      y[12*(n+8) +: 12] = tail_y[select][n];
  end

endmodule
