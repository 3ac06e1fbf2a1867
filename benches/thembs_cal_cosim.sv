`timescale 1ns / 1ps

// thembs_cal behind one input and one output vector for d_cosim
module thembs_cal_cosim #(
    parameter int WINDOW_CYCLES = 12
) (
    input  logic [3:0]  inputs,
    output logic [11:0] outputs
);

  logic state, boost, osc_en, cal_done, cal_fault;
  logic [4:0] trim;
  logic [1:0] osc_sel;

  thembs_cal #(
      .WINDOW_CYCLES(WINDOW_CYCLES)
  ) calibration (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .fm0(inputs[1]),
      .osc_clk(inputs[0]),
      .state(state),
      .boost(boost),
      .trim(trim),
      .osc_en(osc_en),
      .osc_sel(osc_sel),
      .cal_done(cal_done),
      .cal_fault(cal_fault)
  );

  assign outputs = {state, boost, trim, osc_en, osc_sel, cal_done, cal_fault};

  // each window's count where the logic consumes it, for the bench's log
  always @(posedge calibration.gated_clk)
    if (calibration.end_sample)
      $display("window %0d count %0d code %0d at %0t ns", calibration.last_window,
               calibration.window_count, calibration.code, $time);

endmodule
