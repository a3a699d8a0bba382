// =============================================================================
// rx_regs.sv  -  register port, mode and staged taps
// =============================================================================
module rx_regs (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  input  logic               reg_we,
  output logic [15:0]        reg_rdata,
  input  logic               done,
  input  logic [2:0]         state,
  input  logic [3:0]         flags,
  input  logic               locked,
  input  logic signed [5:0]  pre,
  input  logic signed [5:0]  post,
  input  logic signed [6:0]  h1,
  input  logic signed [6:0]  h2,
  input  logic [7:0]         dlev,
  input  logic [5:0]         term_code,
  input  logic [5:0]         cal_code,
  input  logic [15:0]        errors,
  input  logic [15:0]        cycles,
  output logic [1:0]         mode,
  output logic               idle,
  output logic               restart,
  output logic               load,
  output logic               clear_errors,
  output logic signed [5:0]  load_pre,
  output logic signed [5:0]  load_post,
  output logic signed [6:0]  load_h1,
  output logic signed [6:0]  load_h2,
  output logic [7:0]         load_dlev
);

  // addresses
  localparam logic [4:0] AddrMode    = 5'h00;
  localparam logic [4:0] AddrControl = 5'h01;
  localparam logic [4:0] AddrStatus  = 5'h02;
  localparam logic [4:0] AddrPre     = 5'h03;
  localparam logic [4:0] AddrPost    = 5'h04;
  localparam logic [4:0] AddrH1      = 5'h05;
  localparam logic [4:0] AddrH2      = 5'h06;
  localparam logic [4:0] AddrDlev    = 5'h07;
  localparam logic [4:0] AddrTerm    = 5'h08;
  localparam logic [4:0] AddrErrors  = 5'h09;
  localparam logic [4:0] AddrCycles  = 5'h0A;

  // modes
  localparam logic [2:0] ModeAdapt   = 3'd0;
  localparam logic [2:0] ModeFrozen  = 3'd1;
  localparam logic [2:0] ModeCapture = 3'd2;
  localparam logic [2:0] ModeIdle    = 3'd3;

  logic idle_pending, write_mode, wake;

  assign write_mode   = reg_we && reg_addr == AddrMode;
  assign restart      = reg_we && reg_addr == AddrControl && reg_wdata[0];
  assign load         = reg_we && reg_addr == AddrControl && reg_wdata[1];
  assign wake         = reg_we && reg_addr == AddrControl && reg_wdata[2];
  assign clear_errors = reg_we && reg_addr == AddrControl && reg_wdata[3];

  // IDLE keeps the mode held before it, for the return
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= ModeFrozen[1:0];
      idle         <= 1'b0;
      idle_pending <= 1'b0;
    end else if (restart || wake) begin
      idle         <= 1'b0;
      idle_pending <= 1'b0;
    end else if (write_mode && reg_wdata[2:0] == ModeIdle) begin
      idle         <= done;
      idle_pending <= !done;
    end else if (write_mode && reg_wdata[2:0] <= ModeCapture) begin
      mode         <= reg_wdata[1:0];
      idle         <= 1'b0;
      idle_pending <= 1'b0;
    end else if (idle_pending && done) begin
      idle         <= 1'b1;
      idle_pending <= 1'b0;
    end
  end

  // taps for the next load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      load_pre  <= '0;
      load_post <= '0;
      load_h1   <= '0;
      load_h2   <= '0;
      load_dlev <= 8'd64;
    end else if (reg_we) begin
      case (reg_addr)
        AddrPre:  load_pre  <= reg_wdata[5:0];
        AddrPost: load_post <= reg_wdata[5:0];
        AddrH1:   load_h1   <= reg_wdata[6:0];
        AddrH2:   load_h2   <= reg_wdata[6:0];
        AddrDlev: load_dlev <= reg_wdata[7:0];
        default: ;
      endcase
    end
  end

  // read-back, taps in force
  always_comb begin
    case (reg_addr)
      AddrMode:   reg_rdata = idle ? 16'(ModeIdle) : 16'(mode);
      AddrStatus: reg_rdata = {6'd0, idle, idle_pending, locked, flags, state};
      AddrPre:    reg_rdata = 16'(pre);
      AddrPost:   reg_rdata = 16'(post);
      AddrH1:     reg_rdata = 16'(h1);
      AddrH2:     reg_rdata = 16'(h2);
      AddrDlev:   reg_rdata = 16'(dlev);
      AddrTerm:   reg_rdata = {2'd0, cal_code, 2'd0, term_code};
      AddrErrors: reg_rdata = errors;
      AddrCycles: reg_rdata = cycles;
      default:    reg_rdata = '0;
    endcase
  end

endmodule
