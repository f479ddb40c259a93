// Quench synchroniser: regeneration calibration, slot search, lock and data retiming.
`timescale 1ns / 1ps

module wink_sync #(
  parameter int BACKOFF = 8  // codes between onset and operation
) (
  input  logic       clk,
  input  logic       en,
  input  logic       q,
  output logic       quench,
  output logic       slice_clk,
  output logic [4:0] gain,
  output logic       data,
  output logic       lock,
  output logic       strobe
);

  typedef enum logic [2:0] {
    HOLD,
    CALIBRATE,
    SEARCH,
    TRIAL,
    CONFIRM,
    LOCKED
  } mode_t;

  function automatic logic [4:0] operating_code(input logic [4:0] onset_code);
    operating_code = (onset_code > 5'(BACKOFF)) ? onset_code - 5'(BACKOFF) : 5'd0;
  endfunction

  // RESET
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else     release_sync <= {release_sync[0], 1'b1};
  end

  assign reset_n = release_sync[1];

  // STATE
  mode_t      mode, mode_next;
  logic [4:0] johnson;                          // slot counter, 10 states
  logic       slot_odd;
  logic [4:0] held, held_next;                  // window slot while confirming or locked
  logic       search_odd, search_odd_next;      // window parity of the search bit
  logic [4:0] onset, onset_next;                // onset estimate, SAR result during calibration
  logic [4:0] probe, probe_next;                // SAR bit under test
  logic [3:0] count, count_next;                // hold-off bits, ones, search bits or misses
  logic       trial_low, trial_low_next;        // next trial tests onset - 1
  logic [4:0] gain_next;
  logic       data_next, lock_next, strobe_next;
  logic       window, window_next;              // quench enable of the current slot
  logic       slice;                            // current slot carries a decision
  logic       q_sampled;

  // SLOT DECODE
  // Two adjacent Johnson bits identify a slot.
  logic [4:0] johnson_next, window_slot;
  logic       slot8, slot9, one, held_decision;

  assign johnson_next  = {johnson[3:0], ~johnson[4]};
  assign window_slot   = {~johnson[0], johnson[4:1]};
  assign slot8         = johnson[3] & ~johnson[2];
  assign slot9         = johnson[4] & ~johnson[3];
  assign one           = slice & q_sampled;
  assign held_decision = slice & (window_slot == held);

  // DECISION SAMPLING
  // q is read on the falling edge of the slot after the window, half a clock
  // after slice_clk rose, so the slicer's SR latch has settled.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) q_sampled <= 1'b0;
    else          q_sampled <= q;
  end

  // NEXT STATE
  logic       measure_pass;
  logic       settle;                           // gain returns to the operating code

  always_comb begin
    mode_next       = mode;
    held_next       = held;
    search_odd_next = search_odd;
    onset_next      = onset;
    probe_next      = probe;
    count_next      = count;
    trial_low_next  = trial_low;
    data_next       = data;
    lock_next       = lock;
    strobe_next     = 1'b0;
    settle          = 1'b0;
    gain_next       = gain;

    measure_pass = (count[1:0] == 2'd3) || (count[1:0] == 2'd2 && one);

    case (mode)
      HOLD: begin
        if (slot9) begin
          count_next = count + 4'd1;
          if (count[0]) begin
            mode_next  = CALIBRATE;
            count_next = 4'd0;
          end
        end
      end

      // Binary search, windows in slots 1, 3, 5 and 7. The code changes at the
      // start of slot 9, which never holds a window, to keep DAC steps off a ramp.
      CALIBRATE: begin
        if (one) count_next = count + 4'd1;
        if (slot8) begin
          count_next = 4'd0;
          onset_next = measure_pass ? onset : (onset | probe);
          probe_next = probe >> 1;
          gain_next  = onset_next | (probe_next - 5'd1);
          if (probe[0]) begin
            mode_next       = SEARCH;
            search_odd_next = 1'b0;
            settle          = 1'b1;
          end
        end
      end

      SEARCH: begin
        if (one) begin
          mode_next = CONFIRM;
          held_next = window_slot;
        end else if (slot9) begin
          if (count != 4'd7) count_next = count + 4'd1;
          // A trial only follows an even bit, whose last window (slot 8) is
          // decided before the trial code is applied.
          if (count == 4'd7 && !search_odd) begin
            mode_next  = TRIAL;
            count_next = 4'd0;
            gain_next  = onset - 5'(trial_low && onset != 5'd0);
          end else begin
            search_odd_next = ~search_odd;
          end
        end
      end

      TRIAL: begin
        if (one) count_next = count + 4'd1;
        if (slot8) begin
          if (trial_low ? (measure_pass && onset != 5'd0) : (!measure_pass && onset != 5'd31))
            onset_next = onset + (trial_low ? 5'h1f : 5'h01);
          trial_low_next  = ~trial_low;
          mode_next       = SEARCH;
          search_odd_next = 1'b0;
          count_next      = 4'd0;
          settle          = 1'b1;
        end
      end

      // A slot 9 detection arrives after slot 0 of the next bit has opened as a
      // search window. That window does not match held and is dropped.
      CONFIRM: begin
        count_next = 4'd0;
        if (held_decision) begin
          if (q_sampled) begin
            mode_next = LOCKED;
            lock_next = 1'b1;
          end else begin
            mode_next       = SEARCH;
            search_odd_next = ~slot_odd;
          end
        end
      end

      // Search resumes in the parity of the held slot, from two slots after it.
      LOCKED: begin
        if (held_decision) begin
          data_next   = q_sampled;
          strobe_next = 1'b1;
          count_next  = q_sampled ? 4'd0 : count + 4'd1;
          if (!q_sampled && count == 4'd15) begin
            mode_next       = SEARCH;
            lock_next       = 1'b0;
            search_odd_next = ~slot_odd;
          end
        end
      end

      default: mode_next = HOLD;
    endcase

    if (settle) gain_next = operating_code(onset_next);
  end

  // WINDOW PLAN
  always_comb begin
    case (mode_next)
      SEARCH:           window_next = (slot_odd != search_odd_next);
      CALIBRATE, TRIAL: window_next = !slot_odd && !slot8;
      CONFIRM, LOCKED:  window_next = (johnson_next == held_next);
      default:          window_next = 1'b0;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode       <= HOLD;
      johnson    <= 5'b00000;
      slot_odd   <= 1'b0;
      held       <= 5'b00000;
      search_odd <= 1'b0;
      onset      <= 5'd0;
      probe      <= 5'b10000;
      count      <= 4'd0;
      trial_low  <= 1'b1;
      gain       <= 5'b01111;
      data       <= 1'b0;
      lock       <= 1'b0;
      strobe     <= 1'b0;
      window     <= 1'b0;
      slice      <= 1'b0;
    end else begin
      mode       <= mode_next;
      johnson    <= johnson_next;
      slot_odd   <= ~slot_odd;
      held       <= held_next;
      search_odd <= search_odd_next;
      onset      <= onset_next;
      probe      <= probe_next;
      count      <= count_next;
      trial_low  <= trial_low_next;
      gain       <= gain_next;
      data       <= data_next;
      lock       <= lock_next;
      strobe     <= strobe_next;
      window     <= window_next;
      slice      <= window;
    end
  end

  // CLOCK GATES
  wink_clock_gate quench_gate (
    .clk      (clk),
    .enable   (window_next),
    .reset_n  (reset_n),
    .gated_clk(quench)
  );

  wink_clock_gate slice_gate (
    .clk      (clk),
    .enable   (window),
    .reset_n  (reset_n),
    .gated_clk(slice_clk)
  );

endmodule
