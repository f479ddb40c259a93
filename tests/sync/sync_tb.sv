// Self-checking testbench of wink_sync around a seeded stub slicer.
`timescale 1ns / 1ps

module sync_tb;

  localparam int BACKOFF         = 30;  // 512ths of the weight
  localparam int SEARCH_DROP     = 7;
  localparam int CHECK_DROP      = 10;
  localparam int THRESHOLD_CODES = 10;
  localparam int TRIAL_PERIOD    = 40000;
  localparam int MAX_SLOTS       = 44000;
  localparam int CAL_WINDOWS     = 5 + 4 + 6 + 7;
  localparam int OFFSET_START    = 20;  // slot of the first offset decision after en's slot
  localparam int OFFSET_SLOTS    = 5 * 2 + 3 * 3;
  localparam int CAL_SLOTS       = 80;  // hold-off end to the last gain decision
  localparam int SHARE_BASE      = 40;
  localparam real SHARE_A_DB     = 0.0066;  // stub slicer: a dB as a share of the weight
  localparam logic [7:0] PAYLOAD = 8'b10110010;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       q   = 1'b0;
  logic       quench, slice_clk, data, lock, strobe;
  logic [8:0] gain;
  logic [7:0] offset;

  wink_sync #(
    .BACKOFF(BACKOFF), .SEARCH_DROP(SEARCH_DROP), .CHECK_DROP(CHECK_DROP),
    .THRESHOLD_CODES(THRESHOLD_CODES), .TRIAL_PERIOD(TRIAL_PERIOD)
  ) dut (
    .clk, .en, .q, .quench, .slice_clk, .gain, .offset, .data, .lock, .strobe
  );

  always #12.5 clk = ~clk;

  int failures = 0;

  task automatic check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("  FAIL %s", what);
    end
  endtask

  // SLOT RECORDS
  // Slot 0 starts at the first rising clk edge after en rises.
  int  base;
  bit  window_at  [MAX_SLOTS];
  bit  outcome_at [MAX_SLOTS];
  bit  slice_at   [MAX_SLOTS];
  bit  strobe_at  [MAX_SLOTS];
  int  code_at    [MAX_SLOTS];
  int  decided_at [MAX_SLOTS];               // data strobed for the window in this slot, -1 if none
  int  pulse_at   [MAX_SLOTS];               // pulse time into the slot in ns, -1 if none

  function automatic int now_slot();
    return int'($floor(($realtime - 12.5) / 25.0 + 1.0e-6)) - base;
  endfunction

  // STUB SLICER
  // Noise fires a window with probability exp(-ln5 * 1.434^-x), x in dB above
  // the onset: 20% at the onset code, 7% to 93% over 10 dB, and a Rayleigh tail
  // below. A dB is 0.66% of the weight (40 + code) at the onset.
  int         stub_onset;
  int         stub_offset;                   // decisions read one while offset is below it
  bit [31:0]  rng;
  int         forced_window [int];           // outcome by window number
  int         forced_slot   [int];           // outcome by slot

  function automatic real draw();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return real'(rng) / 4294967296.0;
  endfunction

  function automatic real decibels(int code, int reference);
    return real'(code - reference) / (SHARE_A_DB * real'(SHARE_BASE + reference));
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real fire_probability(int code);
    return $exp(-$ln(5.0) * $exp(-$ln(1.434) * decibels(code, stub_onset)));
  endfunction

  // A pulse is caught by its own window and, in its first 5 ns, by the window before
  function automatic bit pulse_hit(int s);
    return (pulse_at[s] >= 0) || (s + 1 < MAX_SLOTS && pulse_at[s + 1] >= 0 && pulse_at[s + 1] < 5);
  endfunction

  // REFERENCE CALIBRATION
  int  windows;                              // windows since en
  int  offset_slices;
  int  hold_slices;
  int  offset_code, offset_mask, offset_ones, offset_index;
  int  operating_offset;
  int  gain_onset, gain_mask, gain_count, gain_ones, gain_step, gain_tally;
  int  step_code [8];                        // first window code of each gain step
  int  onset;                                // 20% code, follows the trials
  int  onset_previous;                       // the code moves at the next idle pair of slots
  int  first_slice, first_window, last_cal_window, first_search;
  realtime en_rise, first_slice_time;
  int  trial_windows, trial_ones, trial_count, trial_first [$], trial_steps [$];
  bit  trial_seen;

  function automatic int clamp(int code);
    return code < 0 ? 0 : code;
  endfunction

  // Share of the weight at a code in 512ths, rounded
  function automatic int share(int code, int fraction);
    return ((SHARE_BASE + code) * fraction + 256) / 512;
  endfunction

  function automatic int lowered(int code, int fraction);  return clamp(code - share(code, fraction));  endfunction

  function automatic int locked_code();  return lowered(onset, BACKOFF);                endfunction
  function automatic int search_code();  return lowered(onset, BACKOFF + SEARCH_DROP);  endfunction
  function automatic int check_code();   return lowered(onset, BACKOFF + CHECK_DROP);   endfunction

  // Tracking steps of the gain search: windows and the tally's shift
  function automatic int step_windows(int step);  return step == 0 ? 4 : (step == 1 ? 6 : 7);  endfunction
  function automatic int step_shift(int step);    return step == 0 ? 8 : 10;                  endfunction

  function automatic int floor_shift(int value, int shift);
    return int'($floor(real'(value) / real'(1 << shift)));
  endfunction

  task automatic clear_records();
    for (int s = 0; s < MAX_SLOTS; s++) begin
      window_at[s]  = 0;
      outcome_at[s] = 0;
      slice_at[s]   = 0;
      strobe_at[s]  = 0;
      code_at[s]    = -1;
      decided_at[s] = -1;
      pulse_at[s]   = -1;
    end
    forced_window.delete();
    forced_slot.delete();
    windows          = 0;
    offset_slices    = 0;
    hold_slices      = 0;
    offset_code      = 128;
    offset_mask      = 128;
    offset_ones      = 0;
    offset_index     = 0;
    operating_offset = -1;
    gain_onset       = 0;
    gain_mask        = 256;
    gain_count       = 0;
    gain_ones        = 0;
    gain_step        = 0;
    gain_tally       = 0;
    onset            = -1;
    first_slice      = -1;
    first_window     = -1;
    last_cal_window  = -1;
    first_search     = -1;
    trial_windows    = 0;
    trial_ones       = 0;
    trial_count      = 0;
    trial_seen       = 0;
    trial_first.delete();
    trial_steps.delete();
  endtask

  // WINDOW MONITOR
  realtime quench_rise;

  always @(posedge quench) begin
    automatic int s = now_slot();
    automatic int code = int'(gain);
    automatic bit result;
    quench_rise = $realtime;
    if (s >= 0 && s < MAX_SLOTS - 2) begin
      check(s == 0 || !window_at[s - 1], $sformatf("windows adjoin in slots %0d and %0d", s - 1, s));
      window_at[s] = 1;
      code_at[s]   = code;
      if (first_window < 0) first_window = s;

      if (pulse_hit(s))                      result = 1;
      else if (forced_window.exists(windows)) result = forced_window[windows] != 0;
      else if (forced_slot.exists(s))       result = forced_slot[s] != 0;
      else                                  result = draw() < fire_probability(code);
      outcome_at[s] = result;

      if (windows < CAL_WINDOWS) begin
        automatic int size = gain_mask > 0 ? 1 : step_windows(gain_step);
        check(operating_offset >= 0 && int'(offset) == operating_offset,
              $sformatf("offset %0d during gain calibration, expected %0d", offset, operating_offset));
        check(code == (gain_onset | gain_mask),
              $sformatf("calibration window %0d at code %0d, expected %0d", windows, code, gain_onset | gain_mask));
        if (gain_count == 0) step_code[gain_mask > 0 ? 8 - $clog2(gain_mask) : 5 + gain_step] = code;
        gain_count++;
        gain_ones += result;
        gain_tally += result ? -4 * (SHARE_BASE + code) : SHARE_BASE + code;
        if (gain_count == size) begin
          if (gain_mask > 0) begin
            if (gain_ones == 0) gain_onset |= gain_mask;
            gain_mask >>= 1;
            if (gain_mask == 8) begin
              gain_onset |= 8;
              gain_mask = 0;
            end
          end else begin
            gain_onset += floor_shift(gain_tally + (1 << (step_shift(gain_step) - 1)), step_shift(gain_step));
            gain_onset = gain_onset < 0 ? 0 : (gain_onset > 511 ? 511 : gain_onset);
            gain_step++;
          end
          gain_count = 0;
          gain_ones  = 0;
          gain_tally = 0;
        end
        if (windows == CAL_WINDOWS - 1) begin
          onset = gain_onset;
          onset_previous = onset;
          last_cal_window = s;
        end
      end else begin
        if (first_search < 0) begin
          first_search = s;
          check(s == last_cal_window + 13,
                $sformatf("first search window in slot %0d, expected %0d", s, last_cal_window + 13));
        end
        if (code == onset) begin
          if (trial_windows == 0) trial_first.push_back(s);
          trial_windows++;
          trial_ones += result;
          trial_seen = 1;
          if (trial_windows == 32) begin
            automatic int step = trial_ones >= 10 ? -1 : (trial_ones <= 3 ? 1 : 0);
            trial_steps.push_back(step);
            onset_previous = onset;
            onset = onset + step;
            trial_windows = 0;
            trial_ones    = 0;
            trial_count++;
          end
        end else begin
          check(code == search_code() || code == check_code() || code == locked_code() ||
                code == lowered(onset_previous, BACKOFF) || code == lowered(onset_previous, BACKOFF + SEARCH_DROP) ||
                code == lowered(onset_previous, BACKOFF + CHECK_DROP),
                $sformatf("window in slot %0d at code %0d, none of %0d %0d %0d %0d", s, code,
                          search_code(), check_code(), locked_code(), onset));
        end
      end
      windows++;
    end
  end

  always @(negedge quench)
    if (en) check($realtime - quench_rise == 37.5, $sformatf("quench high for %0.2f ns", $realtime - quench_rise));

  // Gated outputs move only on clk edges, every 12.5 ns
  always @(quench or slice_clk)
    if (en) check($realtime / 12.5 == $floor($realtime / 12.5),
                  $sformatf("quench or slice_clk moved off a clk edge at %0.3f ns", $realtime));

  // SLICER AND OFFSET REFERENCE
  realtime previous_slice;

  always @(posedge slice_clk) begin
    automatic int  s = now_slot();
    automatic bit  answer;
    // Read the DUT after its own updates at this edge
    #1;
    // In the hold-off the slicer is clocked so the detector and the OTA settle;
    // its decisions are not used and the offset stays at mid-scale.
    if (first_slice < 0 && s < OFFSET_START) begin
      check(first_window < 0 && int'(offset) == 128, $sformatf("hold-off slice in slot %0d at offset %0d", s, offset));
      hold_slices++;
      #1 q = rng[0];
    end else begin
      if (first_slice < 0) begin
        first_slice = s;
        first_slice_time = $realtime;
      end
      if (s >= 0 && s < MAX_SLOTS) slice_at[s] = 1;
      if (s >= 2 && window_at[s - 2]) begin
        answer = outcome_at[s - 2];
      end else begin
        // The slot after a code change reads the wrong way, as an unsettled DAC may
        automatic bit truth = int'(offset) < stub_offset;
        automatic int size  = offset_mask >= 8 ? 2 : 3;
        answer = (offset_index == 0) ? !truth : truth;
        check(first_window < 0 && offset_slices < OFFSET_SLOTS, $sformatf("slice_clk without a window in slot %0d", s));
        check(int'(offset) == offset_code, $sformatf("offset slice %0d at code %0d, expected %0d", offset_slices, offset, offset_code));
        check(offset_slices == 0 || $realtime - previous_slice == 25.0, "offset decisions not in every slot");
        if (offset_index != 0) offset_ones += answer;
        offset_index++;
        if (offset_index == size) begin
          if (offset_ones == 0) offset_code &= ~offset_mask;
          offset_mask >>= 1;
          offset_ones  = 0;
          offset_index = 0;
          if (offset_mask == 0) begin
            operating_offset = offset_code + THRESHOLD_CODES > 255 ? 255 : offset_code + THRESHOLD_CODES;
            offset_code = -1;
          end else begin
            offset_code |= offset_mask;
          end
        end
        offset_slices++;
        previous_slice = $realtime;
      end
      #1 q = answer;
    end
  end

  // CLOCKED MONITOR
  int  gain_before;
  int  lock_rise, lock_fall;                 // slots, -1 if none
  bit  lock_before;

  always @(posedge clk) begin
    #1;
    if (en) begin
      automatic int s = now_slot();
      if (s > 0 && s < MAX_SLOTS) begin
        check(int'(gain) == gain_before || (!window_at[s - 1] && !window_at[s]),
              $sformatf("gain moved from %0d to %0d at slot %0d next to a window", gain_before, gain, s));
        // Every decision slot follows its window by two slots once the windows start
        if (first_window >= 0 && s - 1 > first_window && s >= 3)
          check(slice_at[s - 1] == window_at[s - 3], $sformatf("slice_clk in slot %0d does not match the window plan", s - 1));
        if (strobe) begin
          check(s >= 3 && window_at[s - 3], $sformatf("strobe in slot %0d without a window", s));
          check(!strobe_at[s - 1], $sformatf("strobe longer than a clock at slot %0d", s));
          check(lock || lock_before, $sformatf("strobe without lock at slot %0d", s));
          strobe_at[s] = 1;
          if (s >= 3) decided_at[s - 3] = int'(data);
        end
        if (lock && !lock_before) lock_rise = s;
        if (!lock && lock_before) lock_fall = s;
      end
      gain_before = int'(gain);
      lock_before = lock;
    end
  end

  // HELPERS
  task automatic wait_slot(int target);
    while (now_slot() < target) @(posedge clk);
    #2;
  endtask

  task automatic start(int onset_code, int offset_code_50, int seed);
    en = 1'b0;
    repeat (4) @(posedge clk);
    #7.3;
    clear_records();
    stub_onset  = onset_code;
    stub_offset = offset_code_50;
    rng         = 32'(seed) ^ 32'h9e3779b9;
    lock_rise   = -1;
    lock_fall   = -1;
    lock_before = 0;
    gain_before = int'(gain);
    base        = int'($floor(($realtime - 12.5) / 25.0)) + 1;
    en          = 1'b1;
    en_rise     = $realtime;
  endtask

  // Returns once the last calibration window has opened, so pulses can be placed
  task automatic wait_calibration(string label);
    while (last_cal_window < 0) @(posedge clk);
    #2;
    check(first_slice_time - en_rise >= 500.0, $sformatf("%s: first offset decision %0.1f ns after en", label, first_slice_time - en_rise));
    check(hold_slices >= 16, $sformatf("%s: %0d slicer clocks in the hold-off", label, hold_slices));
    check(first_window == first_slice + OFFSET_SLOTS + 1, $sformatf("%s: first window in slot %0d, offset calibration began in %0d", label, first_window, first_slice));
    check(last_cal_window + 3 - first_slice <= CAL_SLOTS,
          $sformatf("%s: calibration took %0d slots after the hold-off", label, last_cal_window + 3 - first_slice));
  endtask

  function automatic int frame(int bit_number, int phase);
    return last_cal_window + 13 + 10 * bit_number + phase;
  endfunction

  // Pulses in bits first to last of the frame that starts with the first search window
  task automatic place_ones(int first, int last, int phase, int into_slot);
    for (int b = first; b <= last; b++) pulse_at[frame(b, phase)] = into_slot;
  endtask

  task automatic place_packet(int first, int phase, int into_slot);
    place_ones(first, first + 3, phase, into_slot);
    for (int i = 0; i < 8; i++)
      if (PAYLOAD[7 - i]) pulse_at[frame(first + 4 + i, phase)] = into_slot;
  endtask

  // Held windows in the payload bits strobe the sent value, exactly once a bit
  task automatic check_payload(int first, int phase, string label);
    int errors = 0;
    for (int i = 0; i < 8; i++) begin
      automatic int s = frame(first + 4 + i, phase);
      if (!window_at[s] || decided_at[s] != int'(PAYLOAD[7 - i]) ||
          (code_at[s] != locked_code() && code_at[s] != lowered(onset_previous, BACKOFF))) errors++;
    end
    check(errors == 0, $sformatf("%s: %0d payload bits missed or wrong", label, errors));
  endtask

  function automatic int first_window_after(int from);
    for (int s = from; s < MAX_SLOTS; s++) if (window_at[s]) return s;
    return -1;
  endfunction

  // Window whose decision raised lock, from the lock rise slot
  function automatic int detection_window();
    return lock_rise - 3;
  endfunction

  // CASES
  int worst_lock_bit = 0;
  int slowest_lock   = 0;

  // Forced outcomes through the coarse bits and the three tallies
  task automatic case_votes();
    string label = "votes";
    int expected [8] = '{256, 128, 192, 224, 208, 200, 204, 198};
    int forced [22] = '{1, 0, 0, 1, 1,  0, 0, 0, 0,  1, 1, 1, 1, 1, 1,  1, 0, 0, 0, 0, 0, 0};
    start(200, 100, 1);
    foreach (forced[w]) forced_window[w] = forced[w];
    wait_calibration(label);
    foreach (expected[i])
      check(step_code[i] == expected[i], $sformatf("%s: step %0d at code %0d, expected %0d", label, i, step_code[i], expected[i]));
    check(onset == 198, $sformatf("%s: 20%% code %0d, expected 198", label, onset));
    wait_slot(frame(0, 2));
    check(int'(gain) == search_code() && search_code() == 181,
          $sformatf("%s: search code %0d, expected %0d", label, gain, search_code()));
    $display("votes: step codes %0d %0d %0d %0d %0d %0d %0d %0d, 20%% code %0d, locked %0d, search %0d, check %0d",
             step_code[0], step_code[1], step_code[2], step_code[3], step_code[4],
             step_code[5], step_code[6], step_code[7], onset, locked_code(), search_code(), check_code());
  endtask

  task automatic case_calibration(int onset_code, int offset_code_50, int seed);
    string label = $sformatf("calibration onset %0d offset %0d", onset_code, offset_code_50);
    int expected_offset;
    start(onset_code, offset_code_50, seed);
    wait_calibration(label);
    expected_offset = offset_code_50 - 1 + THRESHOLD_CODES;
    if (offset_code_50 == 0) expected_offset = THRESHOLD_CODES;
    if (expected_offset > 255) expected_offset = 255;
    check(operating_offset == expected_offset, $sformatf("%s: offset %0d, expected %0d", label, operating_offset, expected_offset));
    check(magnitude(decibels(onset, onset_code)) <= 3.0, $sformatf("%s: 20%% code %0d", label, onset));
    $display("calibration onset %0d, 50%% offset %0d: offset %0d, 20%% code %0d (%0.1f dB), locked %0d, offset %0.3f us, gain %0.3f us",
             onset_code, offset_code_50, operating_offset, onset, decibels(onset, onset_code), locked_code(),
             OFFSET_SLOTS * 0.025, (last_cal_window + 3 - first_window + 1) * 0.025);
  endtask

  // A low or high 20% point: the three gain offsets must hold in dB
  task automatic case_range(int onset_code, int seed);
    string label = $sformatf("range onset %0d", onset_code);
    int detected, held;
    real backoff_db, search_db, check_db;
    start(onset_code, 128, seed);
    wait_calibration(label);
    place_ones(0, 12, 3, 12);
    wait_slot(frame(10, 0));
    detected = detection_window();
    held = first_window_after(detected + 12);
    backoff_db = -decibels(locked_code(), onset);
    search_db  = -decibels(search_code(), onset);
    check_db   = -decibels(check_code(), onset);
    check(magnitude(decibels(onset, onset_code)) <= 3.0, $sformatf("%s: 20%% code %0d", label, onset));
    check(lock_rise >= 0 && code_at[detected] == search_code(), $sformatf("%s: detection at code %0d", label, code_at[detected]));
    check(code_at[detected + 11] == check_code(), $sformatf("%s: neighbour at code %0d", label, code_at[detected + 11]));
    check(held > 0 && code_at[held] == locked_code(), $sformatf("%s: held window at code %0d", label, code_at[held]));
    check(magnitude(backoff_db - BACKOFF / (512.0 * SHARE_A_DB)) <= 0.5, $sformatf("%s: back-off %0.2f dB", label, backoff_db));
    check(magnitude(search_db - (BACKOFF + SEARCH_DROP) / (512.0 * SHARE_A_DB)) <= 0.5, $sformatf("%s: search %0.2f dB down", label, search_db));
    check(magnitude(check_db - (BACKOFF + CHECK_DROP) / (512.0 * SHARE_A_DB)) <= 0.5, $sformatf("%s: check %0.2f dB down", label, check_db));
    $display("range onset %0d: 20%% code %0d, locked %0d (%0.2f dB down), search %0d (%0.2f dB), check %0d (%0.2f dB), calibration %0.3f us after the hold-off",
             onset_code, onset, locked_code(), backoff_db, search_code(), search_db, check_code(), check_db,
             (last_cal_window + 3 - first_slice) * 0.025);
  endtask

  // Calibration error over many seeds, in dB of the stub's own scale
  task automatic case_spread(int onset_code, int runs);
    string label = $sformatf("spread onset %0d", onset_code);
    real error, sum = 0.0, squares = 0.0, worst = 0.0, mean, rms;
    for (int r = 0; r < runs; r++) begin
      start(onset_code, 128, 1000 + r);
      wait_calibration(label);
      error = decibels(onset, onset_code);
      sum += error;
      squares += error * error;
      if (magnitude(error) > worst) worst = magnitude(error);
    end
    mean = sum / runs;
    rms  = $sqrt(squares / runs);
    check(magnitude(mean) <= 0.5 && rms <= 1.5, $sformatf("%s: mean %0.2f dB, rms %0.2f dB", label, mean, rms));
    $display("spread onset %0d over %0d seeds: mean %0.2f dB, rms %0.2f dB, worst %0.2f dB", onset_code, runs, mean, rms, worst);
  endtask

  // A pulse train from the first search bit. A pulse 2 ns into its slot is
  // also caught by the window before, which the neighbour check must correct.
  task automatic case_acquire(int phase, int into_slot);
    string label = $sformatf("acquire phase %0d at %0d ns", phase, into_slot);
    int detected, held, lock_slots;
    start(200, 128, 10 + phase);
    wait_calibration(label);
    place_ones(0, 12, phase, into_slot);
    wait_slot(frame(10, 0));
    detected = detection_window();
    lock_slots = lock_rise - first_search;
    check(lock_rise >= 0 && detected - first_search < 21,
          $sformatf("%s: detection by the window in slot %0d of the search", label, detected - first_search));
    check(detected >= 0 && code_at[detected] == search_code(), $sformatf("%s: detection at code %0d", label, code_at[detected]));
    check(window_at[detected + 11] && code_at[detected + 11] == check_code(),
          $sformatf("%s: no neighbour window one bit and one slot later", label));
    held = first_window_after(detected + 12);
    check((held - frame(0, 0)) % 10 == phase, $sformatf("%s: held slot %0d", label, (held - frame(0, 0)) % 10));
    for (int b = (detected + 11 - frame(0, 0)) / 10 + 1; b < 9; b++)
      check(window_at[frame(b, phase)] && decided_at[frame(b, phase)] == 1,
            $sformatf("%s: held window in bit %0d missing or zero", label, b));
    if (lock_slots > slowest_lock) slowest_lock = lock_slots;
    $display("acquire phase %0d, %0d ns into the slot: detected by slot %0d of the search, lock after %0d slots, held phase %0d",
             phase, into_slot, detected - first_search, lock_slots, (held - frame(0, 0)) % 10);
  endtask

  // Idle bit, preamble from bit 1, payload. Returns the preamble bit of the lock.
  task automatic case_packet(int phase);
    string label = $sformatf("packet phase %0d", phase);
    int lock_bit;
    start(200, 128, 30 + phase);
    wait_calibration(label);
    place_packet(1, phase, 12);
    wait_slot(frame(14, 0));
    lock_bit = (detection_window() - frame(1, 0)) / 10 + 1;
    check(lock_rise >= 0 && lock_bit >= 1 && lock_bit <= 3, $sformatf("%s: lock in preamble bit %0d", label, lock_bit));
    check_payload(1, phase, label);
    if (lock_bit > worst_lock_bit) worst_lock_bit = lock_bit;
    $display("packet phase %0d: lock in preamble bit %0d, payload decoded", phase, lock_bit);
  endtask

  // Pulses in slots k and k+1 of every bit, k tested first: the held slot moves to k+1
  task automatic case_neighbour();
    string label = "neighbour";
    int held;
    start(200, 128, 50);
    wait_calibration(label);
    place_ones(0, 8, 4, 12);
    place_ones(0, 8, 5, 12);
    wait_slot(frame(6, 0));
    held = first_window_after(detection_window() + 12);
    check(detection_window() == frame(0, 4), $sformatf("%s: detected in slot %0d", label, detection_window() - first_search));
    check(decided_at[detection_window() + 11] == 1, $sformatf("%s: neighbour window read zero", label));
    check(held == frame(2, 5), $sformatf("%s: held slot %0d, expected 5", label, (held - frame(0, 0)) % 10));
    $display("neighbour: detected in slot 4, neighbour read one, held slot moved to %0d", (held - frame(0, 0)) % 10);
  endtask

  // A trial falls due one bit before the preamble
  task automatic case_trial_before_packet(int phase);
    string label = $sformatf("trial before packet phase %0d", phase);
    int due_bit, lock_bit, trial_start;
    start(200, 128, 60 + phase);
    wait_calibration(label);
    due_bit = (TRIAL_PERIOD - 10 + 9) / 10;
    place_packet(due_bit + 1, phase, 12);
    wait_slot(frame(due_bit + 14, 0));
    trial_start = trial_first.size() > 0 ? trial_first[0] : -1;
    lock_bit = (detection_window() - frame(due_bit + 1, 0)) / 10 + 1;
    check(trial_start >= 0 && trial_start < detection_window(), $sformatf("%s: no trial window before the lock", label));
    check(lock_rise >= 0 && lock_bit >= 1 && lock_bit <= 4, $sformatf("%s: lock in preamble bit %0d", label, lock_bit));
    check_payload(due_bit + 1, phase, label);
    $display("trial before packet, phase %0d: first trial window %0d slots before the preamble, lock in preamble bit %0d",
             phase, frame(due_bit + 1, 0) - trial_start, lock_bit);
  endtask

  // A single one from noise during search
  task automatic case_stray();
    string label = "stray one";
    int kept, detected, resumed, zeros = 0;
    start(200, 128, 70);
    wait_calibration(label);
    kept = locked_code();
    forced_slot[frame(2, 4)] = 1;
    wait_slot(frame(25, 0));
    detected = detection_window();
    check(detected == frame(2, 4), $sformatf("%s: lock rose from slot %0d", label, detected - first_search));
    for (int s = detected + 1; s < lock_fall; s++) if (decided_at[s] == 0) zeros++;
    check(lock_fall > 0 && zeros == 16, $sformatf("%s: lock fell after %0d zeros", label, zeros));
    check(locked_code() == kept, $sformatf("%s: code moved", label));
    resumed = first_window_after(lock_fall);
    check(resumed > 0 && resumed - lock_fall <= 3 && code_at[resumed] == search_code(),
          $sformatf("%s: search resumed %0d slots after lock fell", label, resumed - lock_fall));
    $display("stray one: lock rose in slot %0d and fell %0d slots later after %0d zeros, search resumed %0d slots after, code %0d kept",
             lock_rise, lock_fall - lock_rise, zeros, resumed - lock_fall, kept);
  endtask

  task automatic case_disable();
    string label = "disable";
    bit was_locked;
    start(200, 128, 80);
    wait_calibration(label);
    place_packet(1, 6, 12);
    wait_slot(frame(8, 9));
    was_locked = lock;
    #4.1;
    en = 1'b0;
    #0.5;
    check(was_locked, $sformatf("%s: not locked in the payload", label));
    check(!lock && !data && !strobe && !quench && !slice_clk && int'(offset) == 128 && int'(gain) == 256,
          $sformatf("%s: outputs not cleared at once", label));
    repeat (10) @(posedge clk);
    #1;
    check(!lock && !data && !strobe && !quench && !slice_clk, $sformatf("%s: outputs not held clear", label));
    start(150, 90, 81);
    wait_calibration(label);
    check(operating_offset == 89 + THRESHOLD_CODES, $sformatf("%s: recalibrated offset %0d", label, operating_offset));
    $display("disable: en fell in payload bit %0d, outputs cleared, recalibrated to offset %0d and 20%% code %0d",
             4, operating_offset, onset);
  endtask

  // Locked for 300 bits while the noise moves by shift codes from the calibrated point
  task automatic case_track_locked(int shift);
    string label = $sformatf("tracking locked, shift %0d", shift);
    int calibrated, held_errors = 0, spacing = 1000000, toward;
    start(200, 128, 2);
    wait_calibration(label);
    calibrated = onset;
    place_ones(1, 300, 3, 12);
    stub_onset = calibrated + shift;
    toward = stub_onset > calibrated ? 1 : -1;
    wait_slot(frame(302, 0));
    for (int b = 3; b < 300; b++)
      if (!window_at[frame(b, 3)] || decided_at[frame(b, 3)] != 1 || code_at[frame(b, 3)] < 0) held_errors++;
    check(held_errors == 0, $sformatf("%s: %0d held bits missed", label, held_errors));
    for (int i = 1; i < trial_first.size(); i++)
      if (trial_first[i] - trial_first[i - 1] < spacing) spacing = trial_first[i] - trial_first[i - 1];
    check(trial_count >= 3, $sformatf("%s: %0d trials", label, trial_count));
    check(spacing >= 640, $sformatf("%s: trials %0d slots apart", label, spacing));
    check(onset == stub_onset || (onset - calibrated) * toward > 0, $sformatf("%s: 20%% code %0d from %0d", label, onset, calibrated));
    for (int i = 0; i < trial_steps.size(); i++)
      check(trial_steps[i] != -toward || onset == stub_onset, $sformatf("%s: trial %0d stepped the wrong way", label, i));
    $display("tracking locked, noise moved %0d codes: %0d trials at least %0d slots apart, 20%% code %0d to %0d",
             shift, trial_count, spacing, calibrated, onset);
  endtask

  // Searching for 1.2 ms while the noise moves
  task automatic case_track_search(int shift);
    string label = $sformatf("tracking search, shift %0d", shift);
    int calibrated, gap = 0;
    start(200, 128, 2);
    wait_calibration(label);
    calibrated = onset;
    stub_onset = calibrated + shift;
    wait_slot(frame(4200, 0));
    check(trial_count == 1, $sformatf("%s: %0d trials", label, trial_count));
    check(trial_first.size() > 0 && trial_first[0] - (last_cal_window + 3) >= TRIAL_PERIOD,
          $sformatf("%s: trial %0d clocks after calibration", label, trial_first.size() > 0 ? trial_first[0] - last_cal_window - 3 : -1));
    check(lock_rise < 0, $sformatf("%s: lock rose", label));
    // The trial pauses the search only for its own windows, so no gap exceeds three slots
    for (int s = first_search, previous = first_search; s < frame(4200, 0); s++)
      if (window_at[s]) begin
        if (s - previous > gap) gap = s - previous;
        previous = s;
      end
    check(gap <= 3, $sformatf("%s: the search idled for %0d slots", label, gap));
    check(onset == calibrated + (stub_onset > calibrated ? 1 : -1), $sformatf("%s: 20%% code %0d from %0d", label, onset, calibrated));
    $display("tracking search, noise moved %0d codes: trial %0.1f us after calibration, longest gap %0d slots, 20%% code %0d to %0d",
             shift, (trial_first[0] - last_cal_window - 3) * 0.025, gap, calibrated, onset);
  endtask

  // SEQUENCE
  initial begin
    clear_records();
    base = 0;

    case_votes();
    case_calibration(200, 100, 2);
    case_calibration(120, 0, 3);
    case_calibration(60, 1, 4);
    case_calibration(300, 250, 5);
    case_calibration(450, 256, 6);
    case_range(60, 7);
    case_range(420, 8);
    case_spread(60, 200);
    case_spread(200, 200);
    case_spread(420, 200);
    for (int p = 0; p < 10; p++) case_acquire(p, 12);
    for (int p = 0; p < 10; p++) case_acquire(p, 2);
    for (int p = 0; p < 10; p++) case_packet(p);
    case_neighbour();
    for (int p = 0; p < 10; p++) case_trial_before_packet(p);
    case_stray();
    case_disable();
    case_track_locked(6);
    case_track_locked(-6);
    case_track_search(6);
    case_track_search(-6);

    $display("slowest lock %0d slots after the first search window, latest lock in preamble bit %0d", slowest_lock, worst_lock_bit);
    $display("failures = %0d", failures);
    $finish;
  end

  // Guard against a hung case
  initial begin
    #30ms;
    $display("  FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
