// =============================================================================
// rx_termcal_fsm.sv  -  termination search with and without swap
// =============================================================================
module rx_termcal_fsm #(
  parameter int MaxSpread = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       cal_out,
  output logic       cal_en,
  output logic       cal_swap,
  output logic       cal_clk,
  output logic [5:0] cal_code,
  output logic [5:0] term_code,
  output logic       passed
);

  localparam logic [5:0] MidCode = 6'd32;

  logic [2:0] phase;
  logic [2:0] bit_index;
  logic [5:0] found, plain;
  logic       keep, usable;
  logic [6:0] spread;

  // cal_clk is phase[0]: a rising edge each second clk62 cycle
  assign cal_clk = phase[0];

  // swap 0: 1 means the replica reads above rref, so the code is too low
  assign keep = cal_swap ? !cal_out : cal_out;

  // The two searches sit two comparator offsets apart. The replica moves 2 to
  // 2.8 mV a code near its crossing, so a 3 sigma offset of 19 mV moves each
  // search by up to 10 codes at ss; MaxSpread of 24 codes takes that with two
  // codes to spare. A wider split, or a search on a rail, is a fault and the
  // attempt is retried.
  assign spread = plain > found ? 7'(plain) - 7'(found) : 7'(found) - 7'(plain);
  assign usable = plain != 6'd0 && plain != 6'd63 && found != 6'd0 && found != 6'd63
                  && spread <= 7'(MaxSpread);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en    <= 1'b0;
      cal_swap  <= 1'b0;
      cal_code  <= MidCode;
      term_code <= MidCode;
      phase     <= '0;
      bit_index <= '0;
      found     <= '0;
      plain     <= '0;
      passed    <= 1'b0;
    end else if (!run || passed) begin
      cal_en   <= 1'b0;
      cal_swap <= 1'b0;
      phase    <= '0;
      passed   <= passed && run;
    end else if (!cal_en) begin
      // new attempt
      cal_en    <= 1'b1;
      cal_swap  <= 1'b0;
      cal_code  <= MidCode;
      bit_index <= 3'd5;
      found     <= '0;
      phase     <= '0;
    end else begin
      phase <= phase + 3'd1;

      // after a code change two cal_clk edges settle the replica, the third
      // decides, and cal_out is read two cycles later
      if (phase == 3'd6 && keep) found <= cal_code;

      if (phase == 3'd7) begin
        if (bit_index != 3'd0) begin
          bit_index <= bit_index - 3'd1;
          cal_code  <= found | (6'd1 << (bit_index - 3'd1));
        end else if (!cal_swap) begin
          plain     <= found;
          found     <= '0;
          cal_swap  <= 1'b1;
          cal_code  <= MidCode;
          bit_index <= 3'd5;
        end else begin
          cal_en   <= 1'b0;
          cal_swap <= 1'b0;
          if (usable) begin
            term_code <= 6'((7'(plain) + 7'(found) + 7'd1) >> 1);
            passed    <= 1'b1;
          end
        end
      end
    end
  end

endmodule
