// =============================================================================
// rx_retime.sv  -  flash outputs to clk250, bubble removal, codes
// =============================================================================
module rx_retime (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [6:0]  therm0,
  input  logic [6:0]  therm1,
  input  logic [6:0]  therm2,
  input  logic [6:0]  therm3,
  output logic [11:0] group
);

  logic [6:0] early0, late1, late2;
  logic [6:0] aligned0, aligned1, aligned2, aligned3;

  // Sub-ADCs 1 and 2 are taken on the falling edge, so that their capture
  // window clears the clk250 tree delay at the slow corner.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) early0 <= '0;
    else        early0 <= therm0;
  end

  always_ff @(negedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      late1 <= '0;
      late2 <= '0;
    end else begin
      late1 <= therm1;
      late2 <= therm2;
    end
  end

  // four consecutive symbols, sub-ADC 0 first
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      aligned0 <= '0;
      aligned1 <= '0;
      aligned2 <= '0;
      aligned3 <= '0;
    end else begin
      aligned0 <= early0;
      aligned1 <= late1;
      aligned2 <= late2;
      aligned3 <= therm3;
    end
  end

  // 3-input majority, then the count of ones
  function automatic logic [2:0] encode(input logic [6:0] therm);
    logic [8:0] padded;
    logic [2:0] count;
    padded = {1'b0, therm, 1'b1};
    count  = '0;
    for (int j = 1; j <= 7; j++)
      count += 3'((padded[j-1] & padded[j]) | (padded[j] & padded[j+1]) | (padded[j-1] & padded[j+1]));
    return count;
  endfunction

  assign group = {encode(aligned3), encode(aligned2), encode(aligned1), encode(aligned0)};

endmodule
