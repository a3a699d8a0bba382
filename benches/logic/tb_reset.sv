// =============================================================================
// tb_reset.sv  -  rx_logic outputs after reset, unknowns counted
// =============================================================================
`timescale 1ps / 1ps

module tb_reset;

  logic        clk250 = 1'b0;
  logic        rst_n  = 1'b1;
  logic [6:0]  therm0 = '0, therm1 = '0, therm2 = '0, therm3 = '0;
  logic        cal_out = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata, word;
  logic [47:0] codes;
  logic [5:0]  term_code, cal_code;
  logic        clk62, codes_valid, cal_en, cal_swap, cal_clk, pd;
  logic [10:0] unknown = '0;

  rx_logic dut (.*);

  always #2000 clk250 = ~clk250;

  // every read address in turn
  always @(negedge clk250) reg_addr <= reg_addr + 5'd1;

  initial begin
    #1000  rst_n = 1'b0;
    #50000 rst_n = 1'b1;
  end

  // from the reset edge on, each output that is ever X or Z counts once
  always @(clk250) begin
    if ($time > 1500) begin
      unknown[0]  |= $isunknown(clk62);
      unknown[1]  |= $isunknown(word);
      unknown[2]  |= $isunknown(codes);
      unknown[3]  |= $isunknown(codes_valid);
      unknown[4]  |= $isunknown(term_code);
      unknown[5]  |= $isunknown(cal_code);
      unknown[6]  |= $isunknown(cal_en);
      unknown[7]  |= $isunknown(cal_swap);
      unknown[8]  |= $isunknown(cal_clk);
      unknown[9]  |= $isunknown(pd);
      unknown[10] |= $isunknown(reg_rdata);
    end
  end

  initial begin
    #2000000;
    $display("unknown_mask = %b", unknown);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
