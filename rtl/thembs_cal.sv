`timescale 1ns / 1ps

// Reset calibration of the THEMBS branch. After rst_n is released it times the
// reference pair and then runs a five-step successive-approximation search that
// parks the trim groups until the replica's mean reactance matches the references'.
// Free-running Gray counters on osc_clk are sampled in the clk domain without a
// handshake, and an implausible count loads the reset code with cal_fault raised.
// After the hand-over the array follows fm0 and the logic's own clock is stopped.
module thembs_cal #(
    parameter int WINDOW_CYCLES = 12,
    parameter int START_CYCLES = 4,
    parameter int COUNTER_BITS = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fm0,
    input  logic       osc_clk,
    output logic       state,
    output logic       boost,
    output logic [4:0] trim,
    output logic       osc_en,
    output logic [1:0] osc_sel,
    output logic       cal_done,
    output logic       cal_fault
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [1:0] SELECT_REPLICA = 2'd0;
  localparam logic [1:0] SELECT_REF0 = 2'd1;
  localparam logic [1:0] SELECT_REF1 = 2'd2;
  localparam int SUM_BITS = COUNTER_BITS + 2;

  // Plausible counts scale with the window, 25 to 350 edges a clk cycle, which
  // are oscillator periods of 40 ns down to 2.86 ns.
  localparam int COUNT_MIN = 25 * WINDOW_CYCLES;
  localparam int COUNT_MAX = 350 * WINDOW_CYCLES;

  // The start sample is taken at cycle 2, so a window of one cycle would end before it and
  // the first window would read the whole count since reset.
  if (WINDOW_CYCLES < 2) begin : window_too_short
    $error("thembs_cal: WINDOW_CYCLES below 2");
  end

  typedef enum logic [2:0] {
    START,
    WINDOW,
    DECIDE,
    HANDOVER,
    DONE
  } phase_t;

  // reset release synchronised to clk
  logic reset_meta, sync_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      sync_rst_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      sync_rst_n <= reset_meta;
    end
  end

  // clock gate, latch open while clk is low
  logic run;
  logic enable_latch;
  logic gated_clk;

  always_latch begin
    if (!clk) enable_latch = run;
  end

  assign gated_clk = clk & enable_latch;

  // osc_clk counters, one on each edge
  logic [COUNTER_BITS-1:0] rise_binary, fall_binary;
  logic [COUNTER_BITS-1:0] rise_gray, fall_gray;

  always_ff @(posedge osc_clk or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray   <= (rise_binary + 1'b1) ^ ((rise_binary + 1'b1) >> 1);
    end
  end

  always_ff @(negedge osc_clk or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 1'b1;
      fall_gray   <= (fall_binary + 1'b1) ^ ((fall_binary + 1'b1) >> 1);
    end
  end

  // two-flop synchronisers
  logic [COUNTER_BITS-1:0] rise_meta, rise_sync, fall_meta, fall_sync;

  always_ff @(posedge gated_clk or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
    end
  end

  function automatic logic [COUNTER_BITS-1:0] gray_to_binary(input logic [COUNTER_BITS-1:0] gray);
    logic [COUNTER_BITS-1:0] binary;
    binary[COUNTER_BITS-1] = gray[COUNTER_BITS-1];
    for (int i = COUNTER_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  logic [COUNTER_BITS-1:0] rise_now, fall_now;
  assign rise_now = gray_to_binary(rise_sync);
  assign fall_now = gray_to_binary(fall_sync);

  // sequencer
  phase_t phase;
  logic [4:0] cycle;
  logic [3:0] window;
  logic [3:0] last_window;
  logic end_pending;
  logic [COUNTER_BITS-1:0] rise_start, fall_start;
  logic [COUNTER_BITS-1:0] rise_count, fall_count;
  logic [COUNTER_BITS:0] window_count;
  logic [SUM_BITS-1:0] reference_sum;
  logic [SUM_BITS-1:0] replica_sum;
  logic [SUM_BITS-1:0] replica_total;
  logic end_sample;
  logic implausible;
  logic [4:0] code;
  logic [2:0] bit_index;
  logic cal_state;

  // each counter wraps on its own, so take differences before the sum
  assign rise_count = rise_now - rise_start;
  assign fall_count = fall_now - fall_start;
  assign window_count = rise_count + fall_count;

  // The synchronisers delay each sample by one cycle, so both samples are read
  // one cycle after the cycle they mark. The start sample read at cycle 2 holds
  // the count at the end of the boost cycle, and the end sample read at cycle 1
  // of the next window or decision holds the count at the window's last clk edge.
  // A window thus counts cycles 1 to G and never the boost cycle.
  assign end_sample = end_pending && cycle == 5'd1;
  assign implausible = window_count < COUNT_MIN || window_count > COUNT_MAX;

  // the state 1 count joins the sum in the decision cycle itself
  assign replica_total = replica_sum + window_count;

  always_ff @(posedge gated_clk or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      phase         <= START;
      cycle         <= '0;
      window        <= '0;
      last_window   <= '0;
      end_pending   <= 1'b0;
      rise_start    <= '0;
      fall_start    <= '0;
      reference_sum <= '0;
      replica_sum   <= '0;
      code          <= RESET_CODE;
      bit_index     <= 3'd4;
      cal_state     <= 1'b0;
      osc_en        <= 1'b0;
      osc_sel       <= SELECT_REF0;
      cal_done      <= 1'b0;
      cal_fault     <= 1'b0;
      run           <= 1'b1;
    end else begin
      cycle <= cycle + 1'b1;

      case (phase)
        START: begin
          osc_en <= 1'b1;
          if (cycle == START_CYCLES - 1) begin
            phase   <= WINDOW;
            window  <= 4'd0;
            cycle   <= '0;
            osc_sel <= SELECT_REF0;
          end
        end

        WINDOW: begin
          if (cycle == 5'd2) begin
            rise_start <= rise_now;
            fall_start <= fall_now;
          end
          if (cycle == WINDOW_CYCLES) begin
            end_pending <= 1'b1;
            last_window <= window;
            cycle       <= '0;
            if (window >= 4'd2 && window[0]) begin
              phase <= DECIDE;
            end else begin
              window    <= window + 1'b1;
              osc_sel   <= (window == 4'd0) ? SELECT_REF1 : SELECT_REPLICA;
              cal_state <= (window >= 4'd1) ? ~window[0] : 1'b0;
            end
          end
        end

        DECIDE: begin
          if (cycle == 5'd1) begin
            cycle       <= '0;
            replica_sum <= '0;
            if (replica_total <= reference_sum) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              phase <= HANDOVER;
            end else begin
              bit_index           <= bit_index - 1'b1;
              code[bit_index-1'b1] <= 1'b1;
              phase               <= WINDOW;
              window              <= window + 1'b1;
              osc_sel             <= SELECT_REPLICA;
              cal_state           <= 1'b0;
            end
          end
        end

        HANDOVER: begin
          osc_en   <= 1'b0;
          cal_done <= 1'b1;
          phase    <= DONE;
        end

        default: begin
          run <= 1'b0;
        end
      endcase

      // placed last so that a fault overrides a decision in the same cycle
      if (end_sample) begin
        end_pending <= 1'b0;
        if (implausible) begin
          code      <= RESET_CODE;
          cal_fault <= 1'b1;
          phase     <= HANDOVER;
        end else if (last_window < 4'd2) begin
          reference_sum <= reference_sum + window_count;
        end else if (!last_window[0]) begin
          replica_sum <= replica_sum + window_count;
        end
      end
    end
  end

  // edge current for the trim and replica drivers while a code or state settles
  assign boost = phase == START || phase == HANDOVER || (phase == WINDOW && cycle == 5'd0);

  assign trim  = code;
  assign state = cal_done ? fm0 : cal_state;

endmodule
