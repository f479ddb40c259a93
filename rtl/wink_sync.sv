// Quench synchroniser with offset and gain calibration, slot search, lock and data retiming.
`timescale 1ns / 1ps

module wink_sync #(
  parameter int BACKOFF         = 30,    // 512ths of the weight at the 20% code
  parameter int SEARCH_DROP     = 7,     // 512ths, below the locked code
  parameter int CHECK_DROP      = 10,    // 512ths, below the locked code
  parameter int THRESHOLD_CODES = 10,    // offset codes above the 50% point
  parameter int TRIAL_PERIOD    = 40000  // clocks between trials while searching
) (
  input  logic       clk,
  input  logic       en,
  input  logic       q,
  output logic       quench,
  output logic       slice_clk,
  output logic [8:0] gain,
  output logic [7:0] offset,
  output logic       data,
  output logic       lock,
  output logic       strobe
);

  localparam int HOLD_SLOTS          = 19;   // first offset decision 0.5 us or more after en
  localparam int LOCKED_TRIAL_PERIOD = 640;  // 64 bits
  localparam int TRIAL_WINDOWS       = 32;
  localparam int TIMER_LIMIT         = (TRIAL_PERIOD > LOCKED_TRIAL_PERIOD) ? TRIAL_PERIOD : LOCKED_TRIAL_PERIOD;
  localparam int TIMER_BITS          = $clog2(TIMER_LIMIT + 1);
  // The ramp rides on the code legs alone, so a share of the code plus 40,
  // not of the whole tail, is worth about the same in dB at every corner.
  // The drops and the tally's steps are taken of that weight.
  localparam int SHARE_BASE          = 40;

  typedef enum logic [2:0] {
    HOLD,
    OFFSET_CAL,
    GAIN_CAL,
    IDLE,
    SEARCH,
    CHECK,
    LOCKED
  } mode_t;

  typedef enum logic [1:0] {
    MEASURE,     // calibration or trial window
    PROBE,       // search window
    NEIGHBOUR,   // slot after the detection, one bit later
    HELD
  } tag_t;

  typedef enum logic [1:0] {
    KEEP,
    STEP_UP,
    STEP_DOWN
  } adjust_t;

  localparam logic [4:0] SLOT0 = 5'b00000;
  localparam logic [4:0] SLOT9 = 5'b10000;

  function automatic logic [4:0] advance(input logic [4:0] state);
    advance = {state[3:0], ~state[4]};
  endfunction

  function automatic logic [4:0] retreat(input logic [4:0] state);
    retreat = {~state[0], state[4:1]};
  endfunction

  // Rounded share of a weight in 512ths, built from shifted copies
  function automatic logic [8:0] share(input logic [9:0] weight, input int unsigned fraction);
    logic [17:0] sum;
    sum = 18'd256;
    for (int i = 0; i < 7; i++)
      if (fraction[i]) sum = sum + (18'(weight) << i);
    share = sum[17:9];
  endfunction

  // Windows in each tracking step of the gain search
  function automatic logic [3:0] step_windows(input logic [1:0] step);
    case (step)
      2'd0:    step_windows = 4'd4;
      2'd1:    step_windows = 4'd6;
      default: step_windows = 4'd7;
    endcase
  endfunction

  // RESET RELEASE
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else     release_sync <= {release_sync[0], 1'b1};
  end

  assign reset_n = release_sync[1];

  // STATE
  mode_t                 mode, mode_next;
  logic [4:0]            johnson, johnson_next;        // slot in the bit, Johnson code
  logic                  stall;                        // counter held for the extra search slot
  logic                  half, half_next;              // second run of the search cycle
  logic [6:0]            count, count_next;            // hold-off and step slots, trial windows
  logic [5:0]            ones, ones_next;
  logic [8:0]            mask, mask_next;              // bit under test
  logic [7:0]            offset_next;
  logic [8:0]            onset, onset_next;            // 20% code
  logic [1:0]            step, step_next;              // tracking step of the gain search
  logic signed [15:0]    tally, tally_next;            // weights, 4 down a one, 1 up a zero
  logic [8:0]            gain_next, code_next;
  logic [4:0]            held, held_next;
  logic                  checking, checking_next;      // neighbour decision outstanding
  logic [3:0]            misses, misses_next;
  logic                  trial, trial_next;
  adjust_t               adjust, adjust_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic                  chunk_on, chunk_on_next;      // trial windows replace the plan
  logic [2:0]            chunk, chunk_next;
  logic                  data_next, lock_next, strobe_next;

  // WINDOW PIPELINE
  logic                  window, window_next;          // quench, rising edge half
  logic                  window_late;                  // quench, falling edge half
  logic                  window_previous;
  logic                  slice, slice_next;
  tag_t                  tag, tag_next, tag_previous, tag_slice;
  logic                  q_sampled;

  // DECISION SAMPLING
  // q is read half a clock after slice_clk rises, so the slicer latch has settled.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) q_sampled <= 1'b0;
    else          q_sampled <= q;
  end

  // NEXT STATE
  logic              at_nine, hold_next, planned, safe, coarse, keep, counted, decided;
  logic              chunk_start, chunk_last, returning;
  logic [4:0]        window_slot;
  logic [5:0]        ones_plus;
  logic [6:0]        last_index;
  logic [7:0]        offset_result;
  logic [8:0]        offset_raised, drop;
  logic [9:0]        lowered, weight, weight_next;
  logic signed [15:0] tally_plus, moved;

  always_comb begin
    mode_next     = mode;
    johnson_next  = advance(johnson);
    half_next     = half;
    count_next    = count;
    ones_next     = ones;
    mask_next     = mask;
    offset_next   = offset;
    onset_next    = onset;
    step_next     = step;
    tally_next    = tally;
    held_next     = held;
    checking_next = checking;
    misses_next   = misses;
    trial_next    = trial;
    adjust_next   = adjust;
    timer_next    = (trial || timer == TIMER_BITS'(TIMER_LIMIT)) ? timer : timer + 1'b1;
    chunk_on_next = 1'b0;
    chunk_next    = 3'd0;
    data_next     = data;
    lock_next     = lock;
    strobe_next   = 1'b0;
    planned       = 1'b0;
    tag_next      = MEASURE;

    at_nine      = (johnson == SLOT9);
    window_slot  = stall ? retreat(johnson) : retreat(retreat(johnson));
    counted      = (mode == OFFSET_CAL) ? (count != 7'd0) : (mode != HOLD && tag_slice == MEASURE);
    decided      = slice && counted;
    ones_plus    = ones + 6'(decided && q_sampled);
    keep         = ones_plus != 6'd0;
    offset_result = keep ? offset : (offset & ~mask[7:0]);
    offset_raised = {1'b0, offset_result} + 9'(THRESHOLD_CODES);

    coarse       = |mask;
    last_index   = coarse ? 7'd3 : {2'b00, step_windows(step), 1'b1};
    weight       = 10'(SHARE_BASE) + {1'b0, onset};
    tally_plus   = tally;
    if (decided) tally_plus = q_sampled ? tally - 16'(({6'd0, weight} << 2)) : tally + 16'(weight);
    moved        = (step == 2'd0) ? ((tally_plus + 16'sd128) >>> 8) : ((tally_plus + 16'sd512) >>> 10);
    moved        = moved + 16'(onset);

    ones_next    = ones_plus;

    case (mode)
      HOLD: begin
        count_next = count + 1'b1;
        if (count == 7'(HOLD_SLOTS - 1)) begin
          mode_next  = OFFSET_CAL;
          count_next = '0;
        end
      end

      // The slicer decides every slot and the first decision after a code
      // change is dropped while the DAC settles. Bits 7 to 3 count one
      // decision and bits 2 to 0 count two, a bit staying set on any one.
      OFFSET_CAL: begin
        count_next = count + 1'b1;
        if (count == (|mask[7:3] ? 7'd1 : 7'd2)) begin
          count_next = '0;
          ones_next  = '0;
          mask_next  = mask >> 1;
          if (mask[0]) begin
            offset_next = offset_raised[8] ? 8'd255 : offset_raised[7:0];
            mask_next   = 9'h100;
            mode_next   = GAIN_CAL;
          end else begin
            offset_next = offset_result | (mask[7:0] >> 1);
          end
        end
      end

      // Each step opens its windows on odd slots and changes the code in slot 0.
      // Bits 8 to 4 take one window each and clear on a one, which lands near
      // the 50% point. Three tracking steps then start from the middle of the
      // remaining 16 codes and move the code by the tally, which settles where
      // one window in five fires.
      GAIN_CAL: begin
        count_next = count + 1'b1;
        tally_next = tally_plus;
        if (count == last_index) begin
          count_next = '0;
          ones_next  = '0;
          tally_next = '0;
          if (coarse) begin
            mask_next = mask >> 1;
            if (ones_plus == 6'd0) onset_next = onset | mask;
            if (mask[4]) begin
              mask_next  = '0;
              onset_next = onset_next | 9'h008;
            end
          end else begin
            step_next  = step + 1'b1;
            onset_next = moved[15] ? 9'd0 : (|moved[14:9] ? 9'd511 : moved[8:0]);
            if (step == 2'd2) begin
              mode_next    = IDLE;
              johnson_next = SLOT0;
              half_next    = 1'b0;
              timer_next   = '0;
            end
          end
        end
      end

      IDLE: begin
        if (at_nine) mode_next = SEARCH;
      end

      default: begin
        if (slice) begin
          case (tag_slice)
            PROBE: begin
              if (mode == SEARCH && q_sampled) begin
                mode_next   = CHECK;
                held_next   = window_slot;
                lock_next   = 1'b1;
                data_next   = 1'b1;
                strobe_next = 1'b1;
                misses_next = '0;
              end
            end

            NEIGHBOUR: begin
              checking_next = 1'b0;
              data_next     = q_sampled;
              strobe_next   = 1'b1;
              if (!q_sampled) begin
                held_next   = retreat(held);
                misses_next = misses + 1'b1;
              end
            end

            HELD: begin
              data_next   = q_sampled;
              strobe_next = 1'b1;
              misses_next = q_sampled ? 4'd0 : misses + 1'b1;
              if (!q_sampled && misses == 4'd15) begin
                mode_next = SEARCH;
                lock_next = 1'b0;
                half_next = 1'b0;
              end
            end

            default: ;
          endcase
        end
      end
    endcase

    // TRIALS
    // A search trial takes the extra slot after every second run and stretches
    // it to eight slots. The last search decision arrives in its first slot and
    // a detection cancels the trial windows before they open.
    chunk_start = trial && (
      (mode == SEARCH && at_nine && !stall && half) ||
      (mode == LOCKED && !checking && window_previous && tag_previous == HELD));

    // The last chunk holds two windows and returns two slots early
    chunk_last = chunk == 3'd7 || (chunk == 3'd5 && count == 7'(TRIAL_WINDOWS));

    if (chunk_start) begin
      chunk_on_next = 1'b1;
    end else if (chunk_on && !chunk_last && mode_next == mode) begin
      chunk_on_next = 1'b1;
      chunk_next    = chunk + 1'b1;
    end

    if (chunk_on && chunk_last && count == 7'(TRIAL_WINDOWS)) begin
      if (ones_plus >= 6'd10)     adjust_next = STEP_DOWN;
      else if (ones_plus <= 6'd3) adjust_next = STEP_UP;
      trial_next = 1'b0;
      timer_next = '0;
      count_next = '0;
      ones_next  = '0;
    end

    if (!trial && !chunk_on &&
        ((mode == SEARCH && timer >= TIMER_BITS'(TRIAL_PERIOD)) ||
         (mode == LOCKED && !checking && timer >= TIMER_BITS'(LOCKED_TRIAL_PERIOD))))
      trial_next = 1'b1;

    // SLOT COUNTER
    // The search holds the counter for one extra slot after slot 9, so each
    // run of five windows is 11 slots long and the window parity flips.
    hold_next = (mode == SEARCH || mode == CHECK) && at_nine && (!stall || (chunk_on_next && mode_next == SEARCH));
    if (hold_next) johnson_next = johnson;
    if (mode == SEARCH && at_nine && !stall) half_next = ~half;

    // WINDOW PLAN
    case (mode_next)
      GAIN_CAL: planned = count_next[0] && count_next < (|mask_next ? 7'd2 : {2'b00, step_windows(step_next), 1'b0});
      SEARCH: begin
        planned  = !hold_next && !(^johnson_next);
        tag_next = PROBE;
      end
      LOCKED: begin
        planned  = (johnson_next == held);
        tag_next = HELD;
      end
      default: ;
    endcase

    if (mode == CHECK && !hold_next && johnson_next == held) begin
      planned       = 1'b1;
      tag_next      = NEIGHBOUR;
      mode_next     = LOCKED;
      checking_next = 1'b1;
    end

    returning = chunk_next == 3'd7 || (chunk_next == 3'd5 && count == 7'(TRIAL_WINDOWS));
    if (chunk_on_next && chunk_next[0] && !returning) begin
      planned    = 1'b1;
      tag_next   = MEASURE;
      count_next = count + 1'b1;
    end

    // GAIN CODE
    // The code only moves when neither this slot nor the next holds a window,
    // so every window starts after an idle slot at its own code.
    safe = !window && !planned;
    if (safe && adjust != KEEP) begin
      adjust_next = KEEP;
      if (adjust == STEP_UP ? onset != 9'd511 : onset != 9'd0)
        onset_next = onset + (adjust == STEP_DOWN ? 9'h1ff : 9'h001);
    end

    weight_next = 10'(SHARE_BASE) + {1'b0, onset_next};
    if (chunk_on_next && !returning)         drop = '0;
    else if (mode_next == LOCKED)            drop = share(weight_next, BACKOFF);
    else if (mode_next == CHECK)             drop = share(weight_next, BACKOFF + CHECK_DROP);
    else                                     drop = share(weight_next, BACKOFF + SEARCH_DROP);
    lowered   = {1'b0, onset_next} - {1'b0, drop};
    code_next = (mode_next == GAIN_CAL) ? (onset_next | mask_next) : (lowered[9] ? 9'd0 : lowered[8:0]);

    gain_next   = (safe && mode_next != HOLD && mode_next != OFFSET_CAL) ? code_next : gain;

    // A search window whose code is not in place yet is skipped
    window_next = planned && !(tag_next == PROBE && gain != code_next);
    // The slicer is clocked through the hold-off too, so det_rst clears the
    // detector's power-up hold before the first counted decision.
    slice_next  = window_previous || mode_next == OFFSET_CAL || mode_next == HOLD;
  end

  // REGISTERS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode            <= HOLD;
      johnson         <= SLOT0;
      stall           <= 1'b0;
      half            <= 1'b0;
      count           <= '0;
      ones            <= '0;
      mask            <= 9'h080;
      offset          <= 8'h80;
      onset           <= '0;
      step            <= '0;
      tally           <= '0;
      gain            <= 9'h100;
      held            <= SLOT0;
      checking        <= 1'b0;
      misses          <= '0;
      trial           <= 1'b0;
      adjust          <= KEEP;
      timer           <= '0;
      chunk_on        <= 1'b0;
      chunk           <= '0;
      data            <= 1'b0;
      lock            <= 1'b0;
      strobe          <= 1'b0;
      window          <= 1'b0;
      window_previous <= 1'b0;
      slice           <= 1'b0;
      tag             <= MEASURE;
      tag_previous    <= MEASURE;
      tag_slice       <= MEASURE;
    end else begin
      mode            <= mode_next;
      johnson         <= johnson_next;
      stall           <= hold_next;
      half            <= half_next;
      count           <= count_next;
      ones            <= ones_next;
      mask            <= mask_next;
      offset          <= offset_next;
      onset           <= onset_next;
      step            <= step_next;
      tally           <= tally_next;
      gain            <= gain_next;
      held            <= held_next;
      checking        <= checking_next;
      misses          <= misses_next;
      trial           <= trial_next;
      adjust          <= adjust_next;
      timer           <= timer_next;
      chunk_on        <= chunk_on_next;
      chunk           <= chunk_next;
      data            <= data_next;
      lock            <= lock_next;
      strobe          <= strobe_next;
      window          <= window_next;
      window_previous <= window;
      slice           <= slice_next;
      tag             <= tag_next;
      tag_previous    <= tag;
      tag_slice       <= tag_previous;
    end
  end

  // QUENCH
  // A posedge register ORed with its negedge copy gives 1.5 slots without a
  // gated clock, so quench cannot glitch.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) window_late <= 1'b0;
    else          window_late <= window;
  end

  assign quench = window | window_late;

  // SLICER CLOCK
  wink_clock_gate slice_gate (
    .clk      (clk),
    .enable   (slice_next),
    .reset_n  (reset_n),
    .gated_clk(slice_clk)
  );

endmodule
