// =============================================================================
// rx_logic.sv  -  receive lane logic top
// =============================================================================
module rx_logic (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [6:0]  therm0,
  input  logic [6:0]  therm1,
  input  logic [6:0]  therm2,
  input  logic [6:0]  therm3,
  input  logic        cal_out,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        clk62,
  output logic [15:0] word,
  output logic [47:0] codes,
  output logic        codes_valid,
  output logic [5:0]  term_code,
  output logic [5:0]  cal_code,
  output logic        cal_en,
  output logic        cal_swap,
  output logic        cal_clk,
  output logic        pd
);

  localparam logic [1:0] ModeAdapt   = 2'd0;
  localparam logic [1:0] ModeCapture = 2'd2;

  logic [11:0]        group;
  logic [47:0]        codes_next, codes_now;
  logic [2:0]         code_last;
  logic [16*12-1:0]   z, y;
  logic [15:0]        decision;
  logic               last, before_last;
  logic signed [5:0]  pre, post, load_pre, load_post;
  logic signed [6:0]  h1, h2, load_h1, load_h2;
  logic [7:0]         dlev, load_dlev;
  logic [2:0]         state, step;
  logic               done, cal_run, cal_passed, equaliser_restart;
  logic               cal_timeout, range_timeout, adapt_timeout, cal_ok;
  logic               locked, word_clean;
  logic [15:0]        errors, cycles;
  logic [1:0]         mode;
  logic               restart, load, clear_errors;

  // clk250 side
  rx_retime u_retime (
    .clk250, .rst_n, .therm0, .therm1, .therm2, .therm3, .group
  );

  rx_deser u_deser (
    .clk250, .rst_n, .group, .clk62, .codes(codes_next)
  );

  // equaliser
  rx_ffe u_ffe (
    .clk(clk62), .rst_n, .restart(equaliser_restart), .codes_next, .pre, .post,
    .codes(codes_now), .code_last, .z
  );

  rx_dfe u_dfe (
    .clk(clk62), .rst_n, .restart(equaliser_restart), .z, .h1, .h2,
    .decision, .y, .last, .before_last
  );

  rx_lms u_lms (
    .clk(clk62), .rst_n, .restart(equaliser_restart),
    .start_pre(load ? load_pre : 6'sd0), .start_post(load ? load_post : 6'sd0),
    .start_h1(load ? load_h1 : 7'sd0), .start_h2(load ? load_h2 : 7'sd0),
    .start_dlev(load ? load_dlev : 8'd64), .step, .y, .decision, .last, .before_last,
    .codes(codes_now), .code_last, .code_next(codes_next[2:0]),
    .pre, .post, .h1, .h2, .dlev
  );

  // decided word and the codes behind it
  always_ff @(posedge clk62 or negedge rst_n) begin
    if (!rst_n) begin
      word  <= '0;
      codes <= '0;
    end else begin
      word  <= decision;
      codes <= codes_now;
    end
  end

  rx_prbs u_prbs (
    .clk(clk62), .rst_n, .clear(clear_errors || equaliser_restart),
    .count_enable(state == 3'd4), .word(decision), .locked, .word_clean, .errors
  );

  // sequence and calibration
  rx_seq u_seq (
    .clk(clk62), .rst_n, .restart_request(restart), .load_request(load),
    .track(mode == ModeAdapt && !pd), .cal_passed, .codes(codes_next), .word_clean,
    .state, .cal_run, .equaliser_restart, .step, .cal_timeout, .range_timeout,
    .adapt_timeout, .cal_ok, .done, .cycles
  );

  rx_termcal_fsm u_termcal (
    .clk(clk62), .rst_n, .run(cal_run), .cal_out, .cal_en, .cal_swap, .cal_clk,
    .cal_code, .term_code, .passed(cal_passed)
  );

  rx_regs u_regs (
    .clk(clk62), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .done, .state,
    .flags({cal_ok, adapt_timeout, range_timeout, cal_timeout}), .locked,
    .pre, .post, .h1, .h2, .dlev, .term_code, .cal_code, .errors, .cycles,
    .mode, .idle(pd), .restart, .load, .clear_errors,
    .load_pre, .load_post, .load_h1, .load_h2, .load_dlev
  );

  assign codes_valid = mode == ModeCapture && !pd && done;

endmodule
