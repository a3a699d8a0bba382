// =============================================================================
// rx_seq.sv  -  calibration, range check, adaptation, freeze
// =============================================================================
// The three time-outs add up to 6208 clk62 cycles, 99.3 us. ADAPT's allows
// four whole passes of the schedule.
module rx_seq #(
  parameter int CalTimeout   = 1024,   // clk62 cycles
  parameter int RangeTimeout = 1024,
  parameter int AdaptTimeout = 4160,
  parameter int AdaptWords   = 1024,   // one pass, the model's ADAPT
  parameter int FastWords    = 64,
  parameter int CheckWords   = 64,     // clean PRBS words that end a pass
  parameter int RangeWords   = 16,     // range window, 256 codes
  parameter int RangeShare   = 32,     // codes, 1/8 of the window
  parameter int RailShare    = 192     // codes, 3/4 of the window
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart_request,
  input  logic        load_request,
  input  logic        track,
  input  logic        cal_passed,
  input  logic [47:0] codes,
  input  logic        word_clean,
  output logic [2:0]  state,
  output logic        cal_run,
  output logic        equaliser_restart,
  output logic [2:0]  step,
  output logic        cal_timeout,
  output logic        range_timeout,
  output logic        adapt_timeout,
  output logic        cal_ok,
  output logic        done,
  output logic [15:0] cycles
);

  localparam logic [2:0] Reset  = 3'd0;
  localparam logic [2:0] Cal    = 3'd1;
  localparam logic [2:0] Range  = 3'd2;
  localparam logic [2:0] Adapt  = 3'd3;
  localparam logic [2:0] Frozen = 3'd4;
  localparam logic [2:0] Fail   = 3'd5;

  localparam logic [2:0] FastStep = 3'd4;
  localparam logic [2:0] SlowStep = 3'd1;

  logic [12:0] timer;
  logic [9:0]  adapt_word;
  logic        repeat_pass, clean;
  logic [3:0]  window_word;
  logic [8:0]  low_count, high_count, rail_count;
  logic [4:0]  low_word, high_word, rail_word;
  logic        range_good, pass_end, pass_good;

  assign done    = state == Frozen || state == Fail;
  assign cal_run = state == Cal;

  // codes in the word below 3, above 4, on a rail
  always_comb begin
    logic [2:0] code;
    low_word  = '0;
    high_word = '0;
    rail_word = '0;
    for (int n = 0; n < 16; n++) begin
      code       = codes[3*n +: 3];
      low_word  += 5'(code <= 3'd2);
      high_word += 5'(code >= 3'd5);
      rail_word += 5'(code == 3'd0 || code == 3'd7);
    end
  end

  // A signal is present when both outer halves of the span are each seen
  // in a share of the window. The equalised levels sit beyond the outer
  // thresholds, so about 40 % of the codes are on a rail in normal running;
  // an input too large for the span puts nearly all of them there, and
  // RailShare must leave a quarter of the window inside the span.
  assign range_good = low_count + 9'(low_word) >= 9'(RangeShare)
                      && high_count + 9'(high_word) >= 9'(RangeShare)
                      && rail_count + 9'(rail_word) <= 9'(RailShare);

  // the pass succeeds on CheckWords clean words at its end
  assign pass_end  = adapt_word == 10'(AdaptWords - 1);
  assign pass_good = clean && word_clean;

  assign equaliser_restart = load_request
                             || (!restart_request && state == Range
                                 && window_word == 4'(RangeWords - 1) && range_good);

  always_comb begin
    if (state == Adapt)
      step = !repeat_pass && adapt_word < 10'(FastWords) ? FastStep : SlowStep;
    else if (state == Frozen && track)
      step = SlowStep;
    else
      step = 3'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= Reset;
      timer         <= '0;
      adapt_word    <= '0;
      repeat_pass   <= 1'b0;
      clean         <= 1'b0;
      window_word   <= '0;
      low_count     <= '0;
      high_count    <= '0;
      rail_count    <= '0;
      cal_timeout   <= 1'b0;
      range_timeout <= 1'b0;
      adapt_timeout <= 1'b0;
      cal_ok        <= 1'b0;
      cycles        <= '0;
    end else begin
      timer <= timer + 13'd1;
      if (!done && cycles != 16'hFFFF) cycles <= cycles + 16'd1;

      if (restart_request) begin
        state         <= Cal;
        timer         <= '0;
        cal_timeout   <= 1'b0;
        range_timeout <= 1'b0;
        adapt_timeout <= 1'b0;
        cal_ok        <= 1'b0;
        cycles        <= '0;
      end else if (load_request) begin
        state <= Frozen;
      end else begin
        case (state)
          Reset: begin
            state <= Cal;
            timer <= '0;
          end

          Cal: begin
            if (cal_passed) begin
              state       <= Range;
              timer       <= '0;
              cal_ok      <= 1'b1;
              window_word <= '0;
              low_count   <= '0;
              high_count  <= '0;
              rail_count  <= '0;
            end else if (timer == 13'(CalTimeout - 1)) begin
              state       <= Fail;
              cal_timeout <= 1'b1;
            end
          end

          // windows of RangeWords words until one passes
          Range: begin
            window_word <= window_word + 4'd1;
            low_count   <= low_count + 9'(low_word);
            high_count  <= high_count + 9'(high_word);
            rail_count  <= rail_count + 9'(rail_word);
            if (window_word == 4'(RangeWords - 1)) begin
              window_word <= '0;
              low_count   <= '0;
              high_count  <= '0;
              rail_count  <= '0;
            end
            if (equaliser_restart) begin
              state       <= Adapt;
              timer       <= '0;
              adapt_word  <= '0;
              repeat_pass <= 1'b0;
            end else if (timer == 13'(RangeTimeout - 1)) begin
              state         <= Fail;
              range_timeout <= 1'b1;
            end
          end

          // the model's schedule, then repeats in the slow gear
          Adapt: begin
            adapt_word <= adapt_word + 10'd1;
            clean      <= (adapt_word == 10'(AdaptWords - CheckWords) || clean) && word_clean;
            if (pass_end && pass_good) begin
              state <= Frozen;
            end else if (timer == 13'(AdaptTimeout - 1)) begin
              state         <= Fail;
              adapt_timeout <= 1'b1;
            end else if (pass_end) begin
              adapt_word  <= '0;
              repeat_pass <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
