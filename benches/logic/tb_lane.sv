// =============================================================================
// tb_lane.sv  -  rx_logic with flash codes, replica table and writes
// =============================================================================
`timescale 1ps / 1ps

module tb_lane;

  localparam int MaxCodes   = 1 << 18;
  localparam int MaxActions = 256;

  // action verbs and code sources
  localparam int DoWrite  = 0, DoDump     = 1, DoFile       = 2;
  localparam int DoRandom = 3, DoConstant = 4, DoFlip       = 5;
  localparam int FromFile = 0, FromRandom = 1, FromConstant = 2;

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

  rx_logic dut (.*);

  // stimulus files and settings
  int          code_file [] = new [MaxCodes];
  int          code_count;
  int          table_bit [] = new [129];
  int          action_cycle [MaxActions], action_a [MaxActions], action_b [MaxActions];
  int          action_verb [MaxActions];
  int          action_count;
  int          cycles_to_run, settle, done_cycle, log_handle, sent_handle;
  string       path;

  // code source and a pending flip
  int          source = FromFile;
  int          file_position = 0, constant_code = 3, random_kind = 0;
  logic [31:0] random_state = 32'd1;
  logic        flip_next = 1'b0;
  int          cycle = 0;

  task automatic fatal(input string message);
    $display("error: %s", message);
    if (log_handle) $fdisplay(log_handle, "error: %s", message);
    $fatal(1, "%s", message);
  endtask

  // ---------------------------------------------------------------------------
  // Files
  // ---------------------------------------------------------------------------
  // one digit a line from 0 to top, nothing else; with unread_ok also 'x',
  // read as -1
  task automatic read_digits(input string name, input string what, input int top,
                             input bit unread_ok, output int count, inout int values []);
    int    handle;
    string line;
    handle = $fopen(name, "r");
    if (!handle) fatal({"can't read ", what, " ", name});
    count = 0;
    while ($fgets(line, handle)) begin
      if (line.len() > 0 && line[line.len()-1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() != 1 || ((line[0] < "0" || line[0] > "0" + top) && !(unread_ok && line[0] == "x")))
        fatal({"line '", line, "' of ", what, " ", name, " is not a value from 0 to ", $sformatf("%0d", top)});
      if (count == values.size()) fatal({"too many lines in ", what, " ", name});
      values[count++] = line[0] == "x" ? -1 : line[0] - "0";
    end
    $fclose(handle);
  endtask

  task automatic read_codes(input string name);
    read_digits(name, "codes file", 7, 1'b0, code_count, code_file);
    if (code_count < 16) fatal({"fewer than 16 codes in ", name});
  endtask

  task automatic read_table(input string name);
    int lines;
    read_digits(name, "decision table", 1, 1'b1, lines, table_bit);
    if (lines != 128) fatal({"decision table without 128 lines: ", name});
  endtask

  // lines of 'cycle verb a b'
  task automatic read_actions(input string name);
    int    handle, status, number, first, second;
    string verb;
    handle = $fopen(name, "r");
    if (!handle) fatal({"can't read actions file ", name});
    action_count = 0;
    while (!$feof(handle)) begin
      if (action_count == MaxActions) fatal("too many actions");
      status = $fscanf(handle, "%d %s %d %d\n", number, verb, first, second);
      if (status == -1 && $feof(handle)) break;
      if (status != 4) fatal({"unreadable line in actions file ", name});
      action_cycle[action_count] = number;
      action_a[action_count]     = first;
      action_b[action_count]     = second;
      if      (verb == "write")    action_verb[action_count] = DoWrite;
      else if (verb == "dump")     action_verb[action_count] = DoDump;
      else if (verb == "file")     action_verb[action_count] = DoFile;
      else if (verb == "random")   action_verb[action_count] = DoRandom;
      else if (verb == "constant") action_verb[action_count] = DoConstant;
      else if (verb == "flip")     action_verb[action_count] = DoFlip;
      else fatal({"unknown action ", verb});
      action_count++;
    end
    $fclose(handle);
  endtask

  initial begin
    if (!$value$plusargs("log=%s", path)) fatal("no +log=");
    log_handle = $fopen(path, "w");
    if (!log_handle) fatal({"can't write log ", path});
    if (!$value$plusargs("sent=%s", path)) fatal("no +sent=");
    sent_handle = $fopen(path, "w");
    if (!sent_handle) fatal({"can't write ", path});
    if (!$value$plusargs("codes=%s", path)) fatal("no +codes=");
    read_codes(path);
    if (!$value$plusargs("table=%s", path)) fatal("no +table=");
    read_table(path);
    action_count = 0;
    if ($value$plusargs("actions=%s", path)) read_actions(path);
    if (!$value$plusargs("cycles=%d", cycles_to_run)) fatal("no +cycles=");
    if (!$value$plusargs("settle=%d", settle)) settle = -1;
    done_cycle = -1;
  end

  // ---------------------------------------------------------------------------
  // Clock, reset and the flash converter
  // ---------------------------------------------------------------------------
  always #2000 clk250 = ~clk250;

  // a falling edge, so that the asynchronous reset is seen
  initial begin
    #1000  rst_n = 1'b0;
    #50000 rst_n = 1'b1;
  end

  function automatic int next_code();
    int code;
    case (source)
      FromRandom: begin
        random_state = random_state * 32'd1103515245 + 32'd12345;
        code = random_kind == 1 ? int'({random_state[20], random_state[19] ^ random_state[20],
                                        ~random_state[19] ^ random_state[20]})
                                : int'(random_state[18:16]);
      end
      FromConstant: code = constant_code;
      default: begin
        code = code_file[file_position];
        file_position = (file_position + 1) % code_count;
      end
    endcase
    if (flip_next) begin
      code      = 7 - code;
      flip_next = 1'b0;
    end
    return code;
  endfunction

  // Symbol n is held at n + 2 ns; sub-ADC n mod 4 decides 1 ns later and its
  // latch output settles 0.3 ns after that, 4 ns before its next decision.
  initial begin
    int code, n;
    n = 0;
    #3300;
    forever begin
      code = next_code();
      $fdisplay(sent_handle, "%0d", code);
      case (n % 4)
        0: therm0 = 7'((1 << code) - 1);
        1: therm1 = 7'((1 << code) - 1);
        2: therm2 = 7'((1 << code) - 1);
        3: therm3 = 7'((1 << code) - 1);
      endcase
      n++;
      #1000;
    end
  end

  // replica comparator: the table at cal_code and cal_swap, per cal_clk edge;
  // an entry that the replica deck did not decide (x) can't be read
  always @(posedge cal_clk) begin
    if (table_bit[{cal_swap, cal_code}] < 0)
      fatal($sformatf("the logic reads the replica at cal_swap %0d cal_code %0d, which the table does not hold",
                      cal_swap, cal_code));
    #1000 cal_out = table_bit[{cal_swap, cal_code}] != 0;
  end

  // ---------------------------------------------------------------------------
  // Actions, one clk62 cycle after their number
  // ---------------------------------------------------------------------------
  logic [2:0] state_before;
  logic [1:0] mode_before;
  logic       pd_before, restart_before;

  always @(posedge clk62) begin
    state_before   <= dut.state;
    mode_before    <= dut.mode;
    pd_before      <= dut.pd;
    restart_before <= dut.equaliser_restart;
    if (rst_n) cycle <= cycle + 1;
  end

  always @(negedge clk62) begin
    if (rst_n) begin
      reg_we = 1'b0;
      for (int i = 0; i < action_count; i++) begin
        if (action_cycle[i] != cycle) continue;
        case (action_verb[i])
          DoWrite: begin
            reg_addr  = 5'(action_a[i]);
            reg_wdata = 16'(action_b[i]);
            reg_we    = 1'b1;
          end
          DoDump: begin
            for (int address = 0; address < 32; address++) begin
              reg_addr = 5'(address);
              #10 $fdisplay(log_handle, "r %0d %0d %0d", cycle, address, reg_rdata);
            end
          end
          DoFile: begin
            source        = FromFile;
            file_position = action_a[i] % code_count;
          end
          DoRandom: begin
            source       = FromRandom;
            random_state = action_a[i];
            random_kind  = action_b[i];
          end
          DoConstant: begin
            source        = FromConstant;
            constant_code = action_a[i];
          end
          default:  flip_next = 1'b1;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Per-word log, written mid-cycle
  // ---------------------------------------------------------------------------
  logic [9:0] status;
  assign status = {pd, dut.u_regs.idle_pending, dut.locked, dut.cal_ok, dut.adapt_timeout,
                   dut.range_timeout, dut.cal_timeout, dut.state};

  always @(negedge clk62) begin
    if (rst_n && cycle > 0) begin
      #100;
      $fdisplay(log_handle, "w %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %04h %012h",
                cycle, state_before, mode_before, pd_before, restart_before,
                dut.pre, dut.post, dut.h1, dut.h2, dut.dlev, term_code, cal_code,
                cal_en, cal_swap, cal_clk, status, dut.errors,
                codes_valid, pd, word, codes);
    end
    if (done_cycle < 0 && dut.done && cycle > 0) done_cycle = cycle;
    if (cycle >= cycles_to_run || (settle >= 0 && done_cycle >= 0 && cycle >= done_cycle + settle)) begin
      $fdisplay(log_handle, "end %0d", cycle);
      $fclose(log_handle);
      $fclose(sent_handle);
      $finish;
    end
  end

endmodule
