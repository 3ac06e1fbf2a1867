`timescale 1ns / 1ps

// Short test of thembs_cal against a behavioural oscillator whose period
// follows the load that osc_sel, state and trim pick.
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
  int mode = 0;  // 0 model, 1 dead, 2 runaway, 3 dies after the first steps
  int passed = 0;
  int failed = 0;

  function automatic real load_ff();
    real reference_shift;
    reference_shift = (centre + 0.5) * lsb;
    case (osc_sel)
      2'd1: return base0 + reference_shift;
      2'd2: return base1 + reference_shift;
      default: return (state ? base1 : base0) + trim * lsb;
    endcase
  endfunction

  always begin
    if (osc_en !== 1'b1 || mode == 1 || (mode == 3 && dut.bit_index < 3'd2)) begin
      osc_clk = 1'b0;
      #5;
    end else if (mode == 2) begin
      #0.5 osc_clk = ~osc_clk;
    end else begin
      #(load_ff() * ns_per_ff / 2.0) osc_clk = ~osc_clk;
    end
  end

  task automatic run_case(input string name, input int case_mode, input real case_centre,
                          input int expect_code, input logic expect_fault);
    time released;
    time finished;
    mode = case_mode;
    centre = case_centre;
    rst_n = 1'b0;
    #1000;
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
    finished = $time;
    if (cal_done !== 1'b1 || trim !== expect_code[4:0] || cal_fault !== expect_fault
        || (finished - released) > 100000 || osc_en !== 1'b0) begin
      failed++;
      $display("CASE %s FAIL code %0d fault %b done %b after %0d ns", name, trim, cal_fault,
               cal_done, finished - released);
    end else begin
      passed++;
      $display("CASE %s PASS code %0d fault %b after %0d ns", name, trim, cal_fault,
               finished - released);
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

  initial begin
    run_case("centre_16_9_rounds_up", 0, 16.9, 17, 1'b0);
    check_follows_fm0("state_follows_fm0");
    run_case("centre_3_9_rounds_up", 0, 3.9, 4, 1'b0);
    run_case("centre_27_9_rounds_up", 0, 27.9, 28, 1'b0);
    run_case("centre_8_1_rounds_down", 0, 8.1, 8, 1'b0);
    run_case("centre_0_2_bottom", 0, 0.2, 0, 1'b0);
    run_case("centre_30_8_top", 0, 30.8, 31, 1'b0);
    run_case("dead_oscillator", 1, 16.0, 16, 1'b1);
    run_case("runaway_oscillator", 2, 16.0, 16, 1'b1);
    run_case("oscillator_dies_mid_search", 3, 5.9, 16, 1'b1);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
