`timescale 1ns / 1fs

// Reset test of thembs_cal. A seeded sequence asserts rst_n at random points, on
// clk edges and between them, and holds it for a random number of cycles, while
// fm0 toggles and a behavioural oscillator runs at a period drawn for each reset.
// The outputs are unknown before the first assertion at time 0. From 1 ps after it
// they are checked for X or Z at each clk edge and at each change of any of them,
// and while rst_n is low they must hold their reset values from one clk period
// after its assertion until its release.
module thembs_cal_reset_tb;

  localparam int RESETS = 200;
  localparam real CLOCK_PERIOD = 500.0;
  localparam real HALF_BIT = 781.25;
  localparam int PRINTED = 20;
  // cycles to let the last calibration finish after the last release
  localparam int TAIL_CYCLES = 400;

  // reset values of the RTL, in the order of outputs
  localparam logic [11:0] RESET_VALUES = {1'b0, 1'b1, 5'd16, 1'b0, 2'd1, 1'b0, 1'b0};

  logic clk = 1'b0;
  logic rst_n;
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

  // fixed seeds, one a process
  integer reset_seed = 1;
  integer fm0_seed = 2;

  function automatic int draw(input int low, input int high);
    logic [31:0] value;
    value = $random(reset_seed);
    return low + int'(value % (high - low + 1));
  endfunction

  // FM0 at 640 kb/s, a level change at each bit boundary and mid-bit for a zero
  always begin
    #HALF_BIT fm0 = ~fm0;
    #HALF_BIT if ($random(fm0_seed) & 1) fm0 = ~fm0;
  end

  // Oscillator drawn for each reset. A normal one runs at 4.5 to 25 ns, and a
  // slow or runaway one outside the periods whose counts the logic takes as
  // plausible over its window of G clk cycles.
  localparam int NORMAL = 0, SLOW = 1, RUNAWAY = 2, DEAD = 3, DIES = 4;
  int kind = DEAD;
  real half_period = 5.0;
  int edges_left = 0;  // negative runs without end

  function automatic real longest_period();
    return 2.0 * dut.WINDOW_CYCLES * CLOCK_PERIOD / dut.COUNT_MIN;
  endfunction

  function automatic real shortest_period();
    return 2.0 * dut.WINDOW_CYCLES * CLOCK_PERIOD / dut.COUNT_MAX;
  endfunction

  // half periods stay on the whole-ps grid, so every edge keeps its quarter ps offset
  function automatic real whole_ps(input real ns);
    return $floor(ns * 1000.0 + 0.5) * 0.001;
  endfunction

  task automatic draw_oscillator();
    int pick;
    pick = draw(0, 7);
    kind = pick < 4 ? NORMAL : pick - 3;
    case (kind)
      SLOW: half_period = whole_ps(longest_period() * draw(1125, 5000) * 0.0005);
      RUNAWAY: half_period = whole_ps(shortest_period() * draw(150, 900) * 0.0005);
      default: half_period = draw(2250, 12500) * 0.001;
    endcase
    // one that dies stops within the first 20000 edges, mostly mid-search
    edges_left = kind == DEAD ? 0 : kind == DIES ? draw(1, 20000) : -1;
  endtask

  // edges fall a quarter ps off the whole-ps grid of clk, fm0 and rst_n
  always begin
    if (osc_en !== 1'b1) begin
      osc_clk = 1'b0;
      wait (osc_en === 1'b1);
      #0.00025;
    end else begin
      #(half_period);
      if (osc_en === 1'b1 && edges_left != 0) begin
        osc_clk = ~osc_clk;
        if (edges_left > 0) edges_left--;
      end
    end
  end

  int failures = 0;
  int unknown_checks = 0;
  int value_checks = 0;
  bit armed = 1'b0;
  realtime asserted_at = 0.0;

  logic [11:0] outputs;
  assign outputs = {state, boost, trim, osc_en, osc_sel, cal_done, cal_fault};

  function automatic string outputs_text();
    return $sformatf("state %b boost %b trim %b osc_en %b osc_sel %b cal_done %b cal_fault %b",
                     outputs[11], outputs[10], outputs[9:5], outputs[4], outputs[3:2], outputs[1],
                     outputs[0]);
  endfunction

  function automatic void fail(input string what);
    failures++;
    if (failures <= PRINTED) $display("FAIL at %t: %s, %s", $realtime, what, outputs_text());
  endfunction

  // Icarus 13's $isunknown read 1 for known values returned by a function, so
  // any X or Z is found by the reduction XOR of a net instead.
  function automatic void check_known(input string where);
    unknown_checks++;
    if ((^outputs) === 1'bx) fail({"unknown output at ", where});
  endfunction

  function automatic void check_reset_values(input string where);
    value_checks++;
    if (outputs !== RESET_VALUES) fail({"not the reset values ", where});
  endfunction

  always @(outputs) if (armed) check_known("a change");

  always @(posedge clk or negedge clk) begin
    #0.001;
    if (armed) begin
      check_known("a clk edge");
      if (rst_n === 1'b0 && $realtime - asserted_at >= CLOCK_PERIOD)
        check_reset_values("at a clk edge in reset");
    end
  end

  // assertions counted by the phase they cut and by oscillator
  string phases[0:4] = '{"START", "WINDOW", "DECIDE", "HANDOVER", "DONE"};
  string kinds[0:4] = '{"normal", "slow", "runaway", "dead", "dies"};
  int cut[0:4];
  int drawn[0:4];
  int finished = 0;
  int faulted = 0;

  always @(posedge cal_done) if (armed && cal_done === 1'b1) begin
    if (cal_fault === 1'b1) faulted++;
    else finished++;
  end

  // on a rising edge, a falling edge or a random ps between them
  task automatic align();
    int point;
    point = draw(0, 2);
    @(posedge clk);
    if (point == 1) #(CLOCK_PERIOD / 2.0);
    if (point == 2) #(draw(1, 499999) * 0.001);
  endtask

  // half of the resets after a random count of cycles, half in a chosen phase
  task automatic wait_for_point();
    int target;
    bit found;
    if (draw(0, 1) == 0) begin
      repeat (draw(0, 240)) @(posedge clk);
    end else begin
      target = draw(0, 4);
      found = 1'b0;
      for (int i = 0; i < 400 && !found; i++) begin
        @(posedge clk);
        #0.001;
        found = int'(dut.phase) == target;
      end
    end
    align();
  endtask

  task automatic assert_reset();
    if ((^dut.phase) !== 1'bx) cut[int'(dut.phase)]++;
    rst_n = 1'b0;
    asserted_at = $realtime;
    draw_oscillator();
    drawn[kind]++;
  endtask

  task automatic hold_and_release();
    int cycles;
    cycles = draw(1, 16);
    #(CLOCK_PERIOD);
    check_reset_values("one clk period after assertion");
    if (cycles > 1) begin
      repeat (cycles - 1) @(posedge clk);
      align();
    end
    check_reset_values("at release");
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    foreach (cut[i]) cut[i] = 0;
    foreach (drawn[i]) drawn[i] = 0;
    // after every process waits on its edges, so the DUT sees this negedge
    #0;
    assert_reset();
    #0.001;
    armed = 1'b1;
    check_known("the first assertion");
    hold_and_release();
    for (int i = 1; i < RESETS; i++) begin
      wait_for_point();
      assert_reset();
      hold_and_release();
    end
    repeat (TAIL_CYCLES) @(posedge clk);
    #0.001;

    // a bench that missed part of its sequence counts as failing
    if (value_checks < 2 * RESETS) fail($sformatf("only %0d reset value checks", value_checks));
    for (int i = 0; i < 5; i++) begin
      if (cut[i] == 0) fail({"no reset cut phase ", phases[i]});
      if (drawn[i] == 0) fail({"no ", kinds[i], " oscillator drawn"});
    end
    if (finished == 0 || faulted == 0) fail("no calibration finished both with and without fault");

    $display("%0d resets, %0d checks of unknowns, %0d of reset values", RESETS, unknown_checks,
             value_checks);
    $display("resets cut START %0d WINDOW %0d DECIDE %0d HANDOVER %0d DONE %0d", cut[0], cut[1],
             cut[2], cut[3], cut[4]);
    $display("oscillators normal %0d slow %0d runaway %0d dead %0d dies %0d", drawn[0], drawn[1],
             drawn[2], drawn[3], drawn[4]);
    $display("calibrations finished %0d without fault, %0d with fault", finished, faulted);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
