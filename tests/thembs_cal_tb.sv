`timescale 1ns / 1fs

// Short test of thembs_cal against a behavioural oscillator whose period
// follows the load that osc_sel, state and trim pick, from a capacitance model
// or from a table of periods shared with the trim search's tests.
module thembs_cal_tb;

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
  always #250 clk = ~clk;

  // replica in fF: base per state plus one LSB step per code
  real base0 = 60.0;
  real base1 = 96.0;
  real lsb = 0.55;
  real centre = 16.0;
  real ns_per_ff = 0.15;
  int mode = 0;  // 0 model, 1 dead, 2 runaway, 3 dies after the first steps, 4 table, 5 starved
  int freeze = 0;  // 0 runs through boost, 1 stops in boost, 2 stops in boost on the replica
  int passed = 0;
  int failed = 0;

  // periods in ns of the table in use
  real table_ref0;
  real table_ref1;
  real table_replica[0:31][0:1];

  function automatic real load_ff();
    real reference_shift;
    reference_shift = (centre + 0.5) * lsb;
    case (osc_sel)
      2'd1: return base0 + reference_shift;
      2'd2: return base1 + reference_shift;
      default: return (state ? base1 : base0) + trim * lsb;
    endcase
  endfunction

  function automatic real half_period_ns();
    if (mode == 2) return 0.5;
    // an oscillator starved of its current, as with iref open, at 80 ns
    if (mode == 5) return 40.0;
    if (mode == 4) begin
      case (osc_sel)
        2'd1: return table_ref0 / 2.0;
        2'd2: return table_ref1 / 2.0;
        default: return table_replica[trim][state] / 2.0;
      endcase
    end
    return load_ff() * ns_per_ff / 2.0;
  endfunction

  // A stopped oscillator only holds osc_clk, so its later edges fall where the
  // running one's do and the counts of cycles 1 to G must not change.
  function automatic logic toggles();
    if (mode == 1 || (mode == 3 && dut.bit_index < 3'd2)) return 1'b0;
    if (freeze == 1 && boost === 1'b1) return 1'b0;
    if (freeze == 2 && boost === 1'b1 && osc_sel === 2'd0) return 1'b0;
    return 1'b1;
  endfunction

  always begin
    if (osc_en !== 1'b1) begin
      osc_clk = 1'b0;
      wait (osc_en === 1'b1);
      // a quarter ps off the grid of clk edges, so no edge of osc_clk meets one
      #0.00025;
    end else begin
      #(half_period_ns());
      if (osc_en === 1'b1 && toggles()) osc_clk = ~osc_clk;
    end
  end

  // each window's count, read where the logic consumes it
  int window_counts[0:15];
  int windows_read = 0;

  always @(posedge clk) begin : record
    logic pending;
    int count;
    pending = dut.end_pending;
    count   = dut.window_count;
    #1;
    if (pending === 1'b1 && dut.end_pending === 1'b0 && windows_read < 16) begin
      window_counts[windows_read] = count;
      windows_read++;
    end
  end

  function automatic string counts_text();
    string text = "";
    for (int i = 0; i < windows_read; i++) text = {text, $sformatf(" %0d", window_counts[i])};
    return text;
  endfunction

  task automatic calibrate(input int case_mode, input real case_centre, input int case_freeze,
                           output time took);
    time released;
    mode = case_mode;
    centre = case_centre;
    freeze = case_freeze;
    rst_n = 1'b0;
    #1000;
    windows_read = 0;
    @(negedge clk);
    rst_n = 1'b1;
    released = $time;
    fork
      begin
        wait (cal_done === 1'b1);
      end
      begin
        #200000;
      end
    join_any
    disable fork;
    took = $time - released;
  endtask

  task automatic run_case(input string name, input int case_mode, input real case_centre,
                          input int expect_code, input logic expect_fault);
    time took;
    calibrate(case_mode, case_centre, 0, took);
    if (cal_done !== 1'b1 || trim !== expect_code[4:0] || cal_fault !== expect_fault
        || took > 100000 || osc_en !== 1'b0) begin
      failed++;
      $display("CASE %s FAIL code %0d fault %b done %b after %0d ns", name, trim, cal_fault,
               cal_done, took);
    end else begin
      passed++;
      $display("CASE %s PASS code %0d fault %b after %0d ns", name, trim, cal_fault, took);
    end
  endtask

  task automatic check_follows_fm0(input string name);
    logic ok = 1'b1;
    repeat (4) begin
      fm0 = ~fm0;
      #10;
      if (state !== fm0) ok = 1'b0;
      #771;
    end
    if (ok) begin
      passed++;
      $display("CASE %s PASS", name);
    end else begin
      failed++;
      $display("CASE %s FAIL", name);
    end
  endtask

  // same oscillator with and without the stop, same counts and code
  task automatic check_stop_in_boost(input string name, input int case_freeze);
    int running_counts[0:15];
    int running_read;
    int running_code;
    logic same;
    time took;
    calibrate(0, 16.9, 0, took);
    foreach (running_counts[i]) running_counts[i] = window_counts[i];
    running_read = windows_read;
    running_code = trim;
    calibrate(0, 16.9, case_freeze, took);
    same = running_read == 12 && windows_read == 12 && trim == running_code
        && cal_done === 1'b1 && cal_fault === 1'b0;
    for (int i = 0; i < 12; i++) if (window_counts[i] != running_counts[i]) same = 1'b0;
    if (same) begin
      passed++;
      $display("CASE %s PASS code %0d counts%s", name, trim, counts_text());
    end else begin
      failed++;
      $display("CASE %s FAIL code %0d against %0d counts%s", name, trim, running_code,
               counts_text());
      windows_read = running_read;
      foreach (running_counts[i]) window_counts[i] = running_counts[i];
      $display("  running counts%s", counts_text());
    end
  endtask

  // Reads one table of periods in ns. Any line that does not parse whole, a
  // period that is not positive, a second entry or a missing load fails the case.
  task automatic read_table(input string path, output string problem);
    int fd;
    int fields;
    integer code;
    integer table_state;
    real value;
    string line;
    string key;
    string rest;
    bit seen[0:65];
    int slot;
    problem = "";
    foreach (seen[i]) seen[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      problem = "cannot open";
      return;
    end
    while (problem == "" && $fgets(line, fd) != 0) begin
      key = "";
      rest = "";
      if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      void'($sscanf(line, "%s", key));
      if (key == "period_ref0" || key == "period_ref1") begin
        fields = $sscanf(line, "%s %f%s", key, value, rest);
        slot = key == "period_ref0" ? 0 : 1;
        if (fields != 2) problem = {"garbled line ", line};
      end else if (key == "period") begin
        fields = $sscanf(line, "%s %d %d %f%s", key, code, table_state, value, rest);
        if (fields != 4 || $isunknown(code) || $isunknown(table_state) || code < 0 || code > 31
            || table_state < 0 || table_state > 1)
          problem = {"garbled line ", line};
        else slot = 2 + 2 * code + table_state;
      end else begin
        problem = {"garbled line ", line};
      end
      if (problem == "" && !(value > 0.0 && value < 1000.0)) problem = {"bad period ", line};
      if (problem == "" && seen[slot]) problem = {"second entry ", line};
      if (problem == "") begin
        seen[slot] = 1'b1;
        if (slot == 0) table_ref0 = value;
        else if (slot == 1) table_ref1 = value;
        else table_replica[(slot-2)/2][(slot-2)%2] = value;
      end
    end
    $fclose(fd);
    foreach (seen[i]) begin
      if (problem != "" || seen[i]) continue;
      if (i < 2) problem = $sformatf("no period_ref%0d", i);
      else problem = $sformatf("no period of code %0d in state %0d", (i - 2) / 2, (i - 2) % 2);
    end
  endtask

  task automatic run_table(input string folder, input string name);
    string problem;
    time took;
    read_table({folder, "/", name, ".txt"}, problem);
    if (problem != "") begin
      failed++;
      $display("TABLE %s FAIL unreadable: %s", name, problem);
      return;
    end
    calibrate(4, 0.0, 0, took);
    if (cal_done !== 1'b1 || cal_fault !== 1'b0 || took > 100000 || osc_en !== 1'b0) begin
      failed++;
      $display("TABLE %s FAIL code %0d fault %b done %b after %0d ns counts%s", name, trim,
               cal_fault, cal_done, took, counts_text());
    end else begin
      passed++;
      $display("TABLE %s DONE code %0d fault %b after %0d ns counts%s", name, trim, cal_fault,
               took, counts_text());
    end
  endtask

  // every case named in the folder's cases.list
  task automatic run_tables(input string folder);
    int fd;
    string line;
    string name;
    fd = $fopen({folder, "/cases.list"}, "r");
    if (fd == 0) begin
      failed++;
      $display("TABLE cases.list FAIL cannot open %s/cases.list", folder);
      return;
    end
    while ($fgets(line, fd) != 0) begin
      name = "";
      if (line.substr(0, 0) == "#" || $sscanf(line, "%s", name) != 1) continue;
      run_table(folder, name);
    end
    $fclose(fd);
  endtask

  string periods_folder;

  initial begin
    if (!$value$plusargs("periods=%s", periods_folder)) periods_folder = "tests/cases/periods";
    if (!$test$plusargs("tables_only")) begin
      run_case("centre_16_9_rounds_up", 0, 16.9, 17, 1'b0);
      check_follows_fm0("state_follows_fm0");
      run_case("centre_3_9_rounds_up", 0, 3.9, 4, 1'b0);
      run_case("centre_27_9_rounds_up", 0, 27.9, 28, 1'b0);
      run_case("centre_8_1_rounds_down", 0, 8.1, 8, 1'b0);
      run_case("centre_0_2_bottom", 0, 0.2, 0, 1'b0);
      run_case("centre_30_8_top", 0, 30.8, 31, 1'b0);
      run_case("dead_oscillator", 1, 16.0, 16, 1'b1);
      run_case("runaway_oscillator", 2, 16.0, 16, 1'b1);
      run_case("starved_oscillator", 5, 16.0, 16, 1'b1);
      run_case("oscillator_dies_mid_search", 3, 5.9, 16, 1'b1);
      check_stop_in_boost("oscillator_stops_in_boost", 1);
      check_stop_in_boost("replica_stops_in_boost", 2);
    end
    run_tables(periods_folder);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
