// =============================================================================
// rx_ffe.sv  -  three-tap feed-forward equaliser over one word
// =============================================================================
module rx_ffe (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic [47:0]        codes_next,
  input  logic signed [5:0]  pre,
  input  logic signed [5:0]  post,
  output logic [47:0]        codes,
  output logic [2:0]         code_last,
  output logic [16*12-1:0]   z
);

  localparam logic [2:0] ResetCode = 3'd3;

  // One word of latency: the pre-cursor of symbol 15 is the first code of
  // the next word.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes     <= {16{ResetCode}};
      code_last <= ResetCode;
    end else begin
      codes     <= codes_next;
      code_last <= restart ? ResetCode : codes[47:45];
    end
  end

  // x = 2 code - 7
  function automatic logic signed [11:0] level(input logic [2:0] code);
    return $signed({8'd0, code, 1'b1}) - 12'sd8;
  endfunction

  always_comb begin
    logic signed [11:0] x_prev, x_now, x_next, pre_wide, post_wide;
    pre_wide  = 12'(pre);
    post_wide = 12'(post);
    for (int n = 0; n < 16; n++) begin
      x_prev = level(n == 0  ? code_last       : codes[3*(n-1) +: 3]);
      x_now  = level(codes[3*n +: 3]);
      x_next = level(n == 15 ? codes_next[2:0] : codes[3*(n+1) +: 3]);
      z[12*n +: 12] = pre_wide * x_next + (x_now <<< 4) + post_wide * x_prev;
    end
  end

endmodule
