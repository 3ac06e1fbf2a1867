`timescale 1ns / 1fs

// Self-checking bench of thembs_cal with its loop closed around the branch model.
// The replica's capacitance at the code and state that the logic sets gives the
// oscillator's period. Every window's count must be one the model allows, the
// final code must follow the search rule from those counts and be one the model
// can reach, and the array must follow fm0 after the hand-over.
module thembs_cal_logic_tb;

  localparam real CLOCK_PERIOD = 500.0;
  localparam int WINDOWS = 12;
  localparam int RESET_CODE = 16;
  localparam time LIMIT_NS = 100000;
  localparam int PRINTED = 20;
  // the oscillator makes one edge in three while it is slowed
  localparam int SLOWDOWN = 3;

  // reset values of the RTL, in the order of outputs
  localparam logic [11:0] RESET_VALUES = {1'b0, 1'b1, 5'd16, 1'b0, 2'd1, 1'b0, 1'b0};

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fm0 = 1'b0;
  logic osc_clk = 1'b0;
  logic state, boost, osc_en, cal_done, cal_fault;
  logic [4:0] trim;
  logic [1:0] osc_sel;

  thembs_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .fm0(fm0),
      .osc_clk(osc_clk),
      .state(state),
      .boost(boost),
      .trim(trim),
      .osc_en(osc_en),
      .osc_sel(osc_sel),
      .cal_done(cal_done),
      .cal_fault(cal_fault)
  );

  // 2 MHz bench clock
  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // fitted to the oscillator bench at each corner, see the model
  localparam int TT = 0, SLOW = 1, FAST = 2;
  thembs_branch_model #(.corner(TT)) model_tt ();
  thembs_branch_model #(.corner(SLOW)) model_slow ();
  thembs_branch_model #(.corner(FAST)) model_fast ();

  string corners[0:2] = '{"tt", "slow", "fast"};

  int corner = TT;
  // references sized to the replica at this code, or the model's own when negative
  real reference_code = -1.0;

  function automatic real replica_period(input real code, input int replica_state);
    case (corner)
      SLOW: return model_slow.replica_period_ns(code, replica_state);
      FAST: return model_fast.replica_period_ns(code, replica_state);
      default: return model_tt.replica_period_ns(code, replica_state);
    endcase
  endfunction

  function automatic real reference_period(input int reference_state);
    if (reference_code >= 0.0) return replica_period(reference_code, reference_state);
    case (corner)
      SLOW: return model_slow.reference_period_ns(reference_state);
      FAST: return model_fast.reference_period_ns(reference_state);
      default: return model_tt.reference_period_ns(reference_state);
    endcase
  endfunction

  function automatic real load_period(input int select, input int code, input int load_state);
    case (select)
      1: return reference_period(0);
      2: return reference_period(1);
      default: return replica_period(code, load_state);
    endcase
  endfunction

  // both-edge count over the logic's own window of G clk cycles
  function automatic real edges(input real period_ns);
    return 2.0 * dut.WINDOW_CYCLES * CLOCK_PERIOD / period_ns;
  endfunction

  function automatic int reading(input real period_ns);
    return int'($floor(edges(period_ns)));
  endfunction

  // oscillator
  localparam int RUNNING = 0, DEAD = 1, RUNAWAY = 2;
  localparam int STEADY = 0, EVERY_LOAD = 1, REPLICA_ONLY = 2;
  int mode = RUNNING;
  int slowing = STEADY;
  int slowed_edges = 0;

  // Boost drives the replica's gates hard, which can slow the oscillator. The
  // slowed one keeps the running one's grid of edges, so the counts of cycles
  // 1 to G must be the same as if it never slowed.
  function automatic logic slowed();
    if (boost !== 1'b1) return 1'b0;
    return slowing == EVERY_LOAD || (slowing == REPLICA_ONLY && osc_sel === 2'd0);
  endfunction

  always begin
    if (osc_en !== 1'b1) begin
      osc_clk = 1'b0;
      wait (osc_en === 1'b1);
      // a quarter ps off the grid of clk edges, so no edge of osc_clk meets one
      #0.00025;
    end else begin
      #(mode == RUNAWAY ? 0.5 : load_period(osc_sel, trim, state) / 2.0);
      if (osc_en === 1'b1 && mode != DEAD) begin
        if (slowed()) slowed_edges++;
        if (!slowed() || slowed_edges % SLOWDOWN == 0) osc_clk = ~osc_clk;
      end
    end
  end

  int failures = 0;

  int case_start = 0;

  function automatic void fail(input string name, input string what);
    failures++;
    if (failures <= PRINTED) $display("FAIL %s: %s", name, what);
  endfunction

  function automatic void end_case(input string name);
    $display("CASE %s missed %0d checks", name, failures - case_start);
    case_start = failures;
  endfunction

  // each window's load at its start sample and its count where the logic reads it
  int window_counts[0:15];
  int window_select[0:15];
  int window_code[0:15];
  int window_state[0:15];
  int windows_read = 0;
  int windows_started = 0;

  always @(posedge clk) begin : record
    logic pending;
    int count;
    pending = dut.end_pending;
    count   = dut.window_count;
    if (int'(dut.phase) == 1 && dut.cycle == 5'd2 && windows_started < 16) begin
      window_select[windows_started] = osc_sel;
      window_code[windows_started] = dut.code;
      window_state[windows_started] = dut.cal_state;
      windows_started++;
    end
    #1;
    if (pending === 1'b1 && dut.end_pending === 1'b0 && windows_read < 16) begin
      window_counts[windows_read] = count;
      windows_read++;
    end
  end

  int gated_edges = 0;
  always @(posedge dut.gated_clk) gated_edges++;

  function automatic string counts_text();
    string text = "";
    for (int i = 0; i < windows_read; i++) text = {text, $sformatf(" %0d", window_counts[i])};
    return text;
  endfunction

  task automatic release_and_wait(output time took);
    time released;
    windows_read = 0;
    windows_started = 0;
    slowed_edges = 0;
    @(negedge clk);
    rst_n = 1'b1;
    released = $time;
    fork
      begin
        wait (cal_done === 1'b1);
      end
      begin
        #(2 * LIMIT_NS);
      end
    join_any
    disable fork;
    took = $time - released;
  endtask

  task automatic calibrate(input int case_corner, input int case_mode, input int case_slowing,
                           input real case_reference_code, output time took);
    rst_n = 1'b0;
    corner = case_corner;
    mode = case_mode;
    slowing = case_slowing;
    reference_code = case_reference_code;
    #1000;
    release_and_wait(took);
  endtask

  // codes the search can reach from the model when each window reads floor(x)
  // or floor(x) + 1, the bit kept when the replica's sum exceeds the references'
  function automatic logic [31:0] reachable_from(input int reference, input int bit_index,
                                                 input int code);
    int trial;
    int low;
    logic [31:0] codes;
    if (bit_index < 0) return 32'd1 << code;
    trial = code | 1 << bit_index;
    low = reading(replica_period(trial, 0)) + reading(replica_period(trial, 1));
    codes = '0;
    if (low + 2 > reference) codes |= reachable_from(reference, bit_index - 1, trial);
    if (low <= reference) codes |= reachable_from(reference, bit_index - 1, code);
    return codes;
  endfunction

  function automatic logic [31:0] model_codes();
    int low;
    logic [31:0] codes;
    low = reading(reference_period(0)) + reading(reference_period(1));
    codes = '0;
    for (int reference = low; reference <= low + 2; reference++)
      codes |= reachable_from(reference, 4, 0);
    return codes;
  endfunction

  function automatic string codes_text(input logic [31:0] codes);
    string text = "";
    for (int i = 0; i < 32; i++) if (codes[i]) text = {text, $sformatf(" %0d", i)};
    return text;
  endfunction

  // fractional code where the replica's count sum equals the references'
  function automatic real model_crossing();
    real low = -32.0;
    real high = 64.0;
    real middle;
    real target;
    target = edges(reference_period(0)) + edges(reference_period(1));
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (edges(replica_period(middle, 0)) + edges(replica_period(middle, 1)) > target)
        low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // A calibration without fault. Window loads must follow the search, each count
  // must be floor(x) or floor(x) + 1 of the model's x, and the code must be the
  // search's result from those counts and among the model's reachable codes. A
  // decisive case also needs the model to reach its one expected code.
  task automatic check_calibration(input string name, input time took, input int expected);
    int reference;
    int code;
    int trial;
    int select;
    int load_state;
    real x;
    logic [31:0] codes;
    codes = model_codes();
    $display("CASE %s %s code %0d fault %b after %0d ns, model crossing %.3f reaches%s, counts%s",
             name, corners[corner], trim, cal_fault, took, model_crossing(), codes_text(codes),
             counts_text());
    if (cal_done !== 1'b1 || cal_fault !== 1'b0 || osc_en !== 1'b0 || took > LIMIT_NS) begin
      fail(name, $sformatf("done %b fault %b osc_en %b after %0d ns", cal_done, cal_fault,
                           osc_en, took));
      return;
    end
    if (windows_read != WINDOWS || windows_started != WINDOWS) begin
      fail(name, $sformatf("%0d windows started and %0d read, not %0d", windows_started,
                           windows_read, WINDOWS));
      return;
    end
    reference = window_counts[0] + window_counts[1];
    code = 0;
    for (int window = 0; window < WINDOWS; window++) begin
      trial = window < 2 ? 0 : code | 1 << (4 - (window - 2) / 2);
      select = window < 2 ? window + 1 : 0;
      load_state = window < 2 ? 0 : window % 2;
      if (window_select[window] != select
          || (window >= 2 && (window_code[window] != trial || window_state[window] != load_state)))
        fail(name, $sformatf("window %0d timed select %0d code %0d state %0d", window,
                             window_select[window], window_code[window], window_state[window]));
      x = edges(load_period(window_select[window], window_code[window], window_state[window]));
      if (window_counts[window] < int'($floor(x - 1.0e-3))
          || window_counts[window] > int'($floor(x + 1.0e-3)) + 1)
        fail(name, $sformatf("window %0d read %0d where the model gives %.3f", window,
                             window_counts[window], x));
      if (window >= 2 && window % 2 == 1
          && window_counts[window-1] + window_counts[window] > reference)
        code = trial;
    end
    if (trim !== code[4:0]) fail(name, $sformatf("code %0d where its counts give %0d", trim, code));
    if (!codes[trim]) fail(name, $sformatf("code %0d is not among the model's%s", trim,
                                           codes_text(codes)));
    if (expected >= 0 && codes != 32'd1 << expected)
      fail(name, $sformatf("model reaches%s, not %0d alone", codes_text(codes), expected));
    if (expected >= 0 && trim !== expected[4:0])
      fail(name, $sformatf("code %0d, expected %0d", trim, expected));
  endtask

  task automatic check_fault(input string name, input time took);
    $display("CASE %s code %0d fault %b done %b after %0d ns, counts%s", name, trim, cal_fault,
             cal_done, took, counts_text());
    if (cal_done !== 1'b1 || cal_fault !== 1'b1 || trim !== RESET_CODE[4:0] || osc_en !== 1'b0
        || took > LIMIT_NS)
      fail(name, $sformatf("code %0d fault %b done %b osc_en %b after %0d ns", trim, cal_fault,
                           cal_done, osc_en, took));
  endtask

  task automatic run_nominal(input string name, input int case_corner);
    time took;
    calibrate(case_corner, RUNNING, STEADY, -1.0, took);
    check_calibration(name, took, -1);
    end_case(name);
  endtask

  // references sized to the replica at centre + 0.5, so the search rounds
  task automatic run_rounding(input string name, input int case_corner, input real centre,
                              input int expected);
    time took;
    calibrate(case_corner, RUNNING, STEADY, centre + 0.5, took);
    check_calibration(name, took, expected);
    end_case(name);
  endtask

  task automatic run_fault(input string name, input int case_mode);
    time took;
    calibrate(TT, case_mode, STEADY, -1.0, took);
    check_fault(name, took);
    end_case(name);
  endtask

  int clean_counts[0:15];
  int clean_code;

  task automatic keep_clean_run();
    foreach (window_counts[i]) clean_counts[i] = window_counts[i];
    clean_code = trim;
  endtask

  // same counts and code as the clean run at the typical corner
  task automatic check_same_as_clean(input string name);
    logic same;
    same = windows_read == WINDOWS && trim === clean_code[4:0];
    for (int i = 0; i < WINDOWS; i++) if (window_counts[i] != clean_counts[i]) same = 1'b0;
    if (!same) begin
      string clean = "";
      for (int i = 0; i < WINDOWS; i++) clean = {clean, $sformatf(" %0d", clean_counts[i])};
      fail(name, $sformatf("code %0d counts%s against the clean run's code %0d counts%s", trim,
                           counts_text(), clean_code, clean));
    end
  endtask

  task automatic run_slowing(input string name, input int case_slowing);
    time took;
    calibrate(TT, RUNNING, case_slowing, -1.0, took);
    check_calibration(name, took, -1);
    if (slowed_edges == 0) fail(name, "the oscillator never slowed");
    check_same_as_clean(name);
    end_case(name);
  endtask

  function automatic void check_reset_values(input string name, input string where);
    logic [11:0] outputs;
    outputs = {state, boost, trim, osc_en, osc_sel, cal_done, cal_fault};
    if (outputs !== RESET_VALUES)
      fail(name, $sformatf("outputs %b %b %b %b %b %b %b %s", state, boost, trim, osc_en, osc_sel,
                           cal_done, cal_fault, where));
  endfunction

  // reset asserted between clk edges in the chosen phase and step, then a clean run
  task automatic run_reset(input string name, input int phase, input int bit_index,
                           input int cycle, input int case_mode);
    time took;
    logic found;
    rst_n = 1'b0;
    corner = TT;
    mode = case_mode;
    slowing = STEADY;
    reference_code = -1.0;
    #1000;
    release_and_wait(took);
    if (case_mode != RUNNING) begin
      if (cal_fault !== 1'b1) fail(name, "no fault before the reset");
    end else begin
      rst_n = 1'b0;
      #1000;
      @(negedge clk);
      rst_n = 1'b1;
      found = 1'b0;
      for (int i = 0; i < 400 && !found; i++) begin
        @(posedge clk);
        #1;
        found = int'(dut.phase) == phase && dut.bit_index == bit_index && dut.cycle == cycle;
      end
      if (!found) fail(name, "the search never reached the point of reset");
      #(123.5);
    end
    rst_n = 1'b0;
    mode = RUNNING;
    #1;
    check_reset_values(name, "just after assertion");
    #(3 * CLOCK_PERIOD);
    check_reset_values(name, "at release");
    release_and_wait(took);
    check_calibration(name, took, -1);
    check_same_as_clean(name);
    end_case(name);
  endtask

  // FM0 after the hand-over, checked in each half-bit: state follows fm0 at once,
  // boost and the oscillator stay off, the code holds and the logic's clock stays
  // stopped. Returns with the stream's last level on fm0.
  task automatic check_stream(input string name, input int bits, input real half_bit,
                              input logic expect_fault);
    int seed = 7;
    int wrong = 0;
    logic [4:0] code;
    logic [31:0] data;
    logic ok;
    int clock_edges;
    int oscillator_edges;
    code = trim;
    if (cal_done !== 1'b1) begin
      fail(name, "no hand-over before the stream");
      end_case(name);
      return;
    end
    #1000;
    for (int b = 0; b < bits; b++) begin
      data = $random(seed);
      for (int half = 0; half < 2; half++) begin
        if (half == 0 || data[0] == 1'b0) fm0 = ~fm0;
        clock_edges = gated_edges;
        oscillator_edges = 0;
        fork
          begin
            repeat (2) begin
              @(osc_clk);
              oscillator_edges++;
            end
          end
        join_none
        #1;
        ok = state === fm0;
        #(half_bit / 2.0 - 1.0);
        ok &= state === fm0 && boost === 1'b0 && osc_en === 1'b0 && cal_done === 1'b1
            && cal_fault === expect_fault && trim === code;
        #(half_bit / 2.0 - 1.0);
        ok &= state === fm0 && gated_edges == clock_edges && oscillator_edges == 0;
        disable fork;
        #1;
        if (!ok) begin
          wrong++;
          fail(name, $sformatf("half-bit %0d of bit %0d: fm0 %b state %b boost %b osc_en %b code %0d, %0d clock edges",
                               half, b, fm0, state, boost, osc_en, trim, gated_edges - clock_edges));
        end
      end
    end
    $display("CASE %s %0d half-bits, %0d wrong", name, 2 * bits, wrong);
    end_case(name);
  endtask

  initial begin
    time took;
    run_nominal("nominal_tt", TT);
    keep_clean_run();
    check_stream("fm0_640k_after_handover", 40, 781.25, 1'b0);
    check_stream("fm0_40k_after_handover", 8, 12500.0, 1'b0);
    run_nominal("nominal_slow", SLOW);
    run_nominal("nominal_fast", FAST);
    run_rounding("centre_16_9_rounds_up", TT, 16.9, 17);
    run_rounding("centre_3_9_rounds_up", TT, 3.9, 4);
    run_rounding("centre_27_9_rounds_up", FAST, 27.9, 28);
    run_rounding("centre_8_1_rounds_down", TT, 8.1, 8);
    run_fault("dead_oscillator", DEAD);
    check_stream("fm0_after_fault", 16, 781.25, 1'b1);
    run_fault("runaway_oscillator", RUNAWAY);
    run_slowing("slows_in_boost", EVERY_LOAD);
    run_slowing("replica_slows_in_boost", REPLICA_ONLY);
    run_reset("reset_in_window", 1, 2, 7, RUNNING);
    run_reset("reset_in_decision", 2, 1, 1, RUNNING);
    run_reset("reset_after_fault", 0, 0, 0, DEAD);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
