// =============================================================================
// rx_lms.sv  -  sign-sign LMS of taps and data level
// =============================================================================
module rx_lms (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic signed [5:0]  start_pre,
  input  logic signed [5:0]  start_post,
  input  logic signed [6:0]  start_h1,
  input  logic signed [6:0]  start_h2,
  input  logic [7:0]         start_dlev,
  input  logic [2:0]         step,
  input  logic [16*12-1:0]   y,
  input  logic [15:0]        decision,
  input  logic               last,
  input  logic               before_last,
  input  logic [47:0]        codes,
  input  logic [2:0]         code_last,
  input  logic [2:0]         code_next,
  output logic signed [5:0]  pre,
  output logic signed [5:0]  post,
  output logic signed [6:0]  h1,
  output logic signed [6:0]  h2,
  output logic [7:0]         dlev
);

  logic [15:0] error, agree_pre, agree_post, agree_h1, agree_h2, agree_dlev;
  logic [17:0] high;

  // error sign of y - dlev b
  always_comb begin
    logic signed [11:0] value, level;
    level = 12'($unsigned(dlev));
    for (int n = 0; n < 16; n++) begin
      value    = $signed(y[12*n +: 12]);
      error[n] = decision[n] ? value >= level : value + level >= 0;
    end
  end

  // sign(x) of every code in view, code_last first
  always_comb begin
    high[0] = code_last[2];
    for (int n = 0; n < 16; n++)
      high[n+1] = codes[3*n+2];
    high[17] = code_next[2];
  end

  // each vote term is +1 where the error sign agrees with its input
  assign agree_pre  = ~(error ^ high[17:2]);
  assign agree_post = ~(error ^ high[15:0]);
  assign agree_h1   = ~(error ^ {decision[14:0], last});
  assign agree_h2   = ~(error ^ {decision[13:0], last, before_last});
  assign agree_dlev = ~(error ^ decision);

  // sign of the vote sum: more than 8 of 16 agreeing is +1
  function automatic logic signed [1:0] vote(input logic [15:0] agree);
    logic [4:0] count;
    count = '0;
    for (int n = 0; n < 16; n++)
      count += 5'(agree[n]);
    return count > 5'd8 ? 2'sd1 : count < 5'd8 ? -2'sd1 : 2'sd0;
  endfunction

  // value + direction x step, clamped
  function automatic logic signed [9:0] move(input logic signed [9:0] value,
                                             input logic signed [1:0] direction,
                                             input logic [2:0]        size,
                                             input int                low,
                                             input int                high_limit);
    logic signed [9:0] next;
    next = value + 10'(direction) * $signed({7'd0, size});
    if (next < 10'(low))        next = 10'(low);
    if (next > 10'(high_limit)) next = 10'(high_limit);
    return next;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre  <= '0;
      post <= '0;
      h1   <= '0;
      h2   <= '0;
      dlev <= 8'd64;
    end else if (restart) begin
      pre  <= start_pre;
      post <= start_post;
      h1   <= start_h1;
      h2   <= start_h2;
      dlev <= start_dlev;
    end else if (step != 3'd0) begin
      pre  <= 6'(move(10'(pre),  -vote(agree_pre),  step, -32, 31));
      post <= 6'(move(10'(post), -vote(agree_post), step, -32, 31));
      h1   <= 7'(move(10'(h1),    vote(agree_h1),   step, -64, 63));
      h2   <= 7'(move(10'(h2),    vote(agree_h2),   step, -64, 63));
      dlev <= 8'(move($signed({2'd0, dlev}), vote(agree_dlev), step, 0, 255));
    end
  end

endmodule
