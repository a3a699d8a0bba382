// =============================================================================
// rx_deser.sv  -  four-symbol groups into 16-symbol words
// =============================================================================
module rx_deser (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [11:0] group,
  output logic        clk62,
  output logic [47:0] codes
);

  logic [1:0]  count;
  logic [35:0] shift;

  // The word loads as clk62 falls, half a word clear of its rising edge.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      shift <= '0;
      codes <= '0;
    end else begin
      count <= count + 2'd1;
      shift <= {group, shift[35:12]};
      if (count == 2'd3) codes <= {group, shift};
    end
  end

  // divide by 4
  assign clk62 = count[1];

endmodule
