`timescale 1ns / 1fs

// Playback of the trim bench's transistor periods through thembs_cal at the product's
// window. The oscillator takes the period of the load that osc_sel, state and trim select,
// from a table of the loads that the bench timed, and the logic runs from reset to cal_done.
// A load that the logic counts and the table lacks is a failure.
module thembs_cal_playback;

  localparam int WINDOW_CYCLES = 12;
  localparam int LOADS = 66;
  localparam time LIMIT = 200_000;
  // the logic's WINDOW phase
  localparam logic [2:0] PHASE_WINDOW = 3'd1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fm0 = 1'b0;
  logic osc_clk = 1'b0;
  logic state, boost, osc_en, cal_done, cal_fault;
  logic [4:0] trim;
  logic [1:0] osc_sel;

  thembs_cal #(.WINDOW_CYCLES(WINDOW_CYCLES)) dut (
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

  // 2 MHz clock
  always #250 clk = ~clk;

  // periods in ns, slot 0 and 1 the references, then 2 + 2 code + state
  real period[0:LOADS-1];
  bit timed[0:LOADS-1];
  int failures = 0;

  function automatic int slot_of(input logic [1:0] select, input logic replica_state,
                                 input logic [4:0] code);
    case (select)
      2'd1: return 0;
      2'd2: return 1;
      default: return 2 + 2 * code + replica_state;
    endcase
  endfunction

  function automatic string load_name(input int slot);
    if (slot == 0) return "ref0";
    if (slot == 1) return "ref1";
    return $sformatf("code %0d state %0d", (slot - 2) / 2, (slot - 2) % 2);
  endfunction

  // Only cycles 1 to G of a window are counted. The start sample holds the count at the
  // end of the boost cycle and the end sample the count at the window's last clk edge, so
  // the start-up, each boost cycle, both decision cycles and the hand-over cycle are exempt.
  // The boost cycle and the decision cycles hold a load that is counted next to them, but
  // the hand-over cycle holds the final code, which the search may never have timed. An
  // exempt untimed load plays the last timed period.
  function automatic logic counted();
    return dut.phase == PHASE_WINDOW && dut.cycle != 5'd0;
  endfunction

  int last_timed = 0;
  int untimed_window = -1;

  always begin
    if (osc_en !== 1'b1) begin
      osc_clk = 1'b0;
      wait (osc_en === 1'b1);
      // a quarter ps off the grid of clk edges, so no edge of osc_clk meets one
      #0.00025;
    end else begin
      int slot;
      slot = slot_of(osc_sel, state, trim);
      if (timed[slot]) begin
        last_timed = slot;
      end else if (counted() && untimed_window != dut.window) begin
        failures++;
        untimed_window = dut.window;
        $display("untimed load %s counted in window %0d", load_name(slot), dut.window);
      end
      #(period[last_timed] / 2.0);
      if (osc_en === 1'b1) osc_clk = ~osc_clk;
    end
  end

  // the load of each window at its last counted cycle, and its count where the logic
  // consumes it
  int window_load[0:15];
  int windows_read = 0;

  always @(posedge clk) begin
    if (dut.phase == PHASE_WINDOW && dut.cycle == WINDOW_CYCLES)
      window_load[dut.window] = slot_of(osc_sel, state, trim);
    if (dut.end_sample === 1'b1) begin
      $display("window %0d load %s count %0d", dut.last_window,
               load_name(window_load[dut.last_window]), dut.window_count);
      windows_read++;
    end
  end

  // One line a load, 'period_ref0 NS', 'period_ref1 NS' or 'period CODE STATE NS'.
  // Anything that does not parse whole, a period that is not positive, or a second entry
  // of one load fails.
  task automatic read_table(input string path, output string problem);
    int fd;
    int fields;
    integer code;
    integer table_state;
    real value;
    string line;
    string key;
    string rest;
    int slot;
    problem = "";
    foreach (timed[i]) timed[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      problem = {"cannot open ", path};
      return;
    end
    while (problem == "" && $fgets(line, fd) != 0) begin
      key = "";
      rest = "";
      slot = -1;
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
      if (problem == "" && timed[slot]) problem = {"second entry ", line};
      if (problem == "") begin
        timed[slot]  = 1'b1;
        period[slot] = value;
      end
    end
    $fclose(fd);
    if (problem == "" && !timed[0]) problem = "no period_ref0";
  endtask

  initial begin
    string path;
    string problem;
    time released;
    if (!$value$plusargs("table=%s", path)) path = "periods.txt";
    read_table(path, problem);
    if (problem != "") begin
      $display("table %s", problem);
      $display("failures = 1");
      $finish;
    end
    #1000;
    @(negedge clk);
    rst_n = 1'b1;
    released = $time;
    fork
      wait (cal_done === 1'b1);
      #(LIMIT);
    join_any
    disable fork;
    if (cal_done !== 1'b1) begin
      failures++;
      $display("no cal_done within %0d ns", LIMIT);
    end
    $display("windows = %0d", windows_read);
    $display("code = %0d", trim);
    $display("cal_fault = %0d", cal_fault);
    $display("cal_done_ns = %0d", $time - released);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
