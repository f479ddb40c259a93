// Self-checking testbench of wink_sync around a stub slicer (a behavioural source in this file, not the receiver model).
`timescale 1ns / 1ps

module sync_tb;

  localparam int BACKOFF   = 8;
  localparam int MAX_BITS  = 512;
  localparam int HOLDOFF_NS = 500;
  localparam int FIRST_SEARCH_BIT = 7;        // 2 hold-off bits, then 5 calibration bits
  localparam int DRIFT_BOUND_BITS = 64;
  localparam logic [7:0] PAYLOAD = 8'b10110010;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       q   = 1'b0;
  logic       quench, slice_clk, data, lock, strobe;
  logic [4:0] gain;

  wink_sync #(.BACKOFF(BACKOFF)) dut (
    .clk, .en, .q, .quench, .slice_clk, .gain, .data, .lock, .strobe
  );

  always #12.5 clk = ~clk;

  // STUB SLICER
  // A window reads one when a pulse or a stray one is placed in its slot, or
  // when its gain code is at or above onset_code (noise regenerated to the threshold).
  int onset_code;
  int pulse_slot [MAX_BITS];
  int stray_slot [MAX_BITS];
  logic pending_outcome;

  function automatic logic outcome(int bit_number, int slot_number, int code);
    return pulse_slot[bit_number] == slot_number || stray_slot[bit_number] == slot_number
           || code >= onset_code;
  endfunction

  // RECORDS
  int   window_gain [MAX_BITS][10];           // -1 where no window opened
  int   strobe_data [MAX_BITS];               // -1 where no strobe, indexed by the window's bit
  int   strobe_count [MAX_BITS];
  int   strobe_slot [MAX_BITS];
  int   lock_rise_slot, lock_fall_slot;       // absolute slot numbers, -1 if none
  int   lock_last_rise;
  logic previous_lock;
  bit   tracking;
  int   slot, bit_index, absolute_slot;
  logic previous_window;
  realtime en_rise_time, first_window_time;
  int   failures;

  task automatic check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("  FAIL %s", what);
    end
  endtask

  task automatic clear_records();
    for (int b = 0; b < MAX_BITS; b++) begin
      pulse_slot[b]   = -1;
      stray_slot[b]   = -1;
      strobe_data[b]  = -1;
      strobe_count[b] = 0;
      strobe_slot[b]  = -1;
      for (int s = 0; s < 10; s++) window_gain[b][s] = -1;
    end
    lock_rise_slot    = -1;
    lock_fall_slot    = -1;
    lock_last_rise    = -1;
    previous_lock     = 1'b0;
    first_window_time = -1;
  endtask

  // MONITOR
  // Slots are counted from the first window after enable, which is slot 1 of bit 2.
  always @(posedge clk) begin
    #1;
    if (!en) begin
      tracking        = 1'b0;
      previous_window = 1'b0;
    end else if (tracking) begin
      slot = (slot == 9) ? 0 : slot + 1;
      if (slot == 0) bit_index++;
    end else if (quench) begin
      tracking          = 1'b1;
      slot              = 1;
      bit_index         = 2;
      first_window_time = $realtime;
    end

    if (tracking && bit_index < MAX_BITS) begin
      absolute_slot = bit_index * 10 + slot;
      check(slice_clk == previous_window, $sformatf("slice_clk follows the window (bit %0d slot %0d)", bit_index, slot));
      if (slice_clk) q = pending_outcome;
      if (quench) begin
        window_gain[bit_index][slot] = int'(gain);
        pending_outcome = outcome(bit_index, slot, int'(gain));
      end
      previous_window = quench;

      if (strobe) begin
        automatic int window_slot = slot - 2;
        automatic int window_bit  = bit_index;
        if (window_slot < 0) begin
          window_slot += 10;
          window_bit--;
        end
        strobe_data[window_bit]  = int'(data);
        strobe_slot[window_bit]  = window_slot;
        strobe_count[window_bit]++;
        check(window_gain[window_bit][window_slot] >= 0, $sformatf("strobe without a window (bit %0d)", window_bit));
      end

      if (lock && lock_rise_slot < 0) lock_rise_slot = absolute_slot;
      if (lock && !previous_lock) lock_last_rise = absolute_slot;
      previous_lock = lock;
      if (!lock && lock_rise_slot >= 0 && lock_fall_slot < 0) lock_fall_slot = absolute_slot;
    end
  end

  // Both gated clocks must be low while clk is low
  always @(negedge clk) begin
    #1;
    if (en) check(!quench && !slice_clk, "gated clock high in the low phase");
  end

  // HELPERS
  // Returns 2 ns after the monitor has moved to the target slot
  task automatic wait_slot(int target);
    forever begin
      if (tracking && absolute_slot >= target) return;
      @(posedge clk);
      #2;
    end
  endtask

  task automatic enable(int onset);
    en = 1'b0;
    repeat (4) @(posedge clk);
    clear_records();
    onset_code = onset;
    #7.3;
    en = 1'b1;
    en_rise_time = $realtime;
  endtask

  function automatic int expected_code(int onset, int step);
    int result = 0;
    for (int k = 0; k <= step; k++) begin
      int bit_value = 16 >> k;
      int test_code = result | (bit_value - 1);
      if (k == step) return test_code;
      if (test_code < onset) result |= bit_value;
    end
    return -1;
  endfunction

  function automatic int expected_operating(int onset);
    int found = onset > 31 ? 31 : onset;
    return found > BACKOFF ? found - BACKOFF : 0;
  endfunction

  function automatic int window_total(int bit_number);
    int total = 0;
    for (int s = 0; s < 10; s++) if (window_gain[bit_number][s] >= 0) total++;
    return total;
  endfunction

  // Hold-off, the calibration windows and their codes, and the operating code
  task automatic check_calibration(int onset, string label);
    wait_slot(FIRST_SEARCH_BIT * 10 + 1);
    check(first_window_time - en_rise_time >= HOLDOFF_NS,
          $sformatf("%s: first window %0.1f ns after en", label, first_window_time - en_rise_time));
    for (int b = 0; b < 2; b++)
      check(window_total(b) == 0, $sformatf("%s: window in hold-off bit %0d", label, b));
    for (int step = 0; step < 5; step++) begin
      automatic int b = 2 + step;
      automatic int code = expected_code(onset, step);
      for (int s = 0; s < 10; s++) begin
        if (s == 1 || s == 3 || s == 5 || s == 7)
          check(window_gain[b][s] == code,
                $sformatf("%s: calibration bit %0d slot %0d code %0d, expected %0d", label, b, s, window_gain[b][s], code));
        else
          check(window_gain[b][s] < 0, $sformatf("%s: extra calibration window in bit %0d slot %0d", label, b, s));
      end
    end
    check(int'(gain) == expected_operating(onset),
          $sformatf("%s: operating code %0d, expected %0d", label, gain, expected_operating(onset)));
  endtask

  task automatic place_packet(int first_bit, int pulse, int preamble_bits = 4);
    for (int i = 0; i < preamble_bits; i++) pulse_slot[first_bit + i] = pulse;
    for (int i = 0; i < 8; i++)
      if (PAYLOAD[7 - i]) pulse_slot[first_bit + preamble_bits + i] = pulse;
  endtask

  // Every payload bit strobed exactly once with the sent value
  task automatic check_payload(int first_bit, string label);
    int errors = 0;
    for (int i = 0; i < 8; i++) begin
      automatic int b = first_bit + 4 + i;
      if (strobe_count[b] != 1 || strobe_data[b] != int'(PAYLOAD[7 - i])) errors++;
    end
    check(errors == 0, $sformatf("%s: %0d payload bits missed or wrong", label, errors));
  endtask

  // CASES
  task automatic case_acquire(int pulse);
    string label = $sformatf("acquire slot %0d", pulse);
    int preamble = FIRST_SEARCH_BIT + 1;      // one idle odd search bit first
    enable(20);
    place_packet(preamble, pulse);
    check_calibration(20, label);
    wait_slot((preamble + 2) * 10 + pulse + 2);
    check(lock, $sformatf("%s: not locked by the third preamble bit", label));
    check(lock_rise_slot >= (preamble + 1) * 10, $sformatf("%s: locked on a single detection", label));
    wait_slot((preamble + 12) * 10 + pulse + 2);
    check(lock, $sformatf("%s: lock lost in the payload", label));
    check_payload(preamble, label);
    for (int b = preamble; b < preamble + 4; b++)
      if (strobe_count[b] > 0) check(strobe_data[b] == 1, $sformatf("%s: preamble bit %0d read zero", label, b));
    $display("case a, pulse slot %0d: lock at bit %0d slot %0d", pulse, lock_rise_slot / 10, lock_rise_slot % 10);
  endtask

  task automatic case_stray(int stray);
    string label = $sformatf("stray slot %0d", stray);
    int stray_bit = FIRST_SEARCH_BIT;
    enable(20);
    stray_slot[stray_bit] = stray;
    check_calibration(20, label);
    wait_slot((stray_bit + 20) * 10);
    check(lock_rise_slot < 0, $sformatf("%s: lock rose", label));
    // Slot 0 after a slot 9 detection has already opened as a search window
    begin
      automatic int early = 0;
      for (int s = (stray == 9) ? 1 : 0; s < stray; s++) if (window_gain[stray_bit + 1][s] >= 0) early++;
      check(early == 0 && window_gain[stray_bit + 1][stray] >= 0,
            $sformatf("%s: confirmation bit holds %0d windows before its slot", label, early));
    end
    check(window_total(stray_bit + 2) >= 4, $sformatf("%s: search did not resume", label));
    $display("case b, stray one in slot %0d: lock %s", stray, lock_rise_slot < 0 ? "stayed low" : "rose");
  endtask

  task automatic case_calibration(int onset, int stray_step);
    string label = $sformatf("calibration onset %0d", onset);
    enable(onset);
    // A stray one in the first window of a code that reads zero must not move the search
    if (stray_step >= 0) stray_slot[2 + stray_step] = 1;
    check_calibration(onset, label);
    $display("case c, onset %0d%s: codes %0d %0d %0d %0d %0d, operating %0d", onset,
             stray_step >= 0 ? $sformatf(" with a stray one in step %0d", stray_step) : "",
             window_gain[2][1], window_gain[3][1], window_gain[4][1], window_gain[5][1], window_gain[6][1], gain);
  endtask

  task automatic case_disable();
    string label = "disable";
    int preamble = FIRST_SEARCH_BIT + 1;
    int pulse = 5;
    bit was_locked, had_data;
    enable(20);
    place_packet(preamble, pulse);
    wait_slot((preamble + 7) * 10 + 3);
    was_locked = lock;
    had_data   = data;
    #4.1;
    en = 1'b0;
    #1;
    check(was_locked && had_data, $sformatf("%s: not locked with data 1 before en fell", label));
    check(!lock && !data && !strobe && !quench && !slice_clk, $sformatf("%s: outputs not cleared", label));
    repeat (6) @(posedge clk);
    check(!lock && !data && !strobe && !quench && !slice_clk, $sformatf("%s: outputs not held clear", label));
    #3.9;
    en = 1'b1;
    en_rise_time = $realtime;
    clear_records();
    onset_code = 14;
    check_calibration(14, label);
    $display("case d, en fell in bit %0d: lock, data, strobe cleared; recalibrated to %0d", preamble + 7, gain);
  endtask

  task automatic case_loss(int second_pulse, string name);
    string label = second_pulse < 0 ? "loss of lock" : $sformatf("second packet slot %0d", second_pulse);
    int preamble = FIRST_SEARCH_BIT + 1;
    int pulse = 3;
    int last_one = preamble + 10;             // payload ends in a single zero
    int falling_bit = last_one + 16;
    int operating;
    enable(20);
    place_packet(preamble, pulse);
    if (second_pulse >= 0) place_packet(falling_bit, second_pulse);
    check_calibration(20, label);
    operating = int'(gain);

    wait_slot((falling_bit - 1) * 10 + pulse + 2);
    check(lock, $sformatf("%s: lock fell before 16 zeros", label));
    wait_slot(falling_bit * 10 + pulse + 2);
    check(!lock, $sformatf("%s: lock still high after 16 zeros", label));
    check(lock_fall_slot == falling_bit * 10 + pulse + 2,
          $sformatf("%s: lock fell at bit %0d slot %0d", label, lock_fall_slot / 10, lock_fall_slot % 10));

    if (second_pulse < 0) begin
      automatic int zero_strobes = 0;
      for (int b = last_one + 1; b <= falling_bit; b++) if (strobe_count[b] == 1 && strobe_data[b] == 0) zero_strobes++;
      check(zero_strobes == 16, $sformatf("%s: %0d zero strobes", label, zero_strobes));
      wait_slot((falling_bit + 8) * 10);
      check(window_gain[falling_bit][5] >= 0 && window_gain[falling_bit][7] >= 0 && window_gain[falling_bit][9] >= 0,
            $sformatf("%s: search did not resume in the same bit", label));
      for (int b = falling_bit; b < falling_bit + 8; b++)
        for (int s = 0; s < 10; s++)
          if (window_gain[b][s] >= 0)
            check(window_gain[b][s] == operating, $sformatf("%s: code %0d in bit %0d after lock fell", label, window_gain[b][s], b));
      $display("case e, locked slot %0d: lock fell at bit %0d slot %0d after 16 zeros, search resumed at code %0d",
               pulse, lock_fall_slot / 10, lock_fall_slot % 10, operating);
    end else begin
      automatic int relock;
      wait_slot((falling_bit + 3) * 10 + second_pulse + 2);
      check(lock, $sformatf("%s: not locked within the preamble", label));
      wait_slot((falling_bit + 12) * 10 + second_pulse + 2);
      check_payload(falling_bit, label);
      relock = lock_last_rise;
      $display("case f, %s: lock fell at bit %0d slot %0d, rose again at bit %0d slot %0d (preamble bits %0d to %0d)",
               name, lock_fall_slot / 10, lock_fall_slot % 10, relock / 10, relock % 10, falling_bit, falling_bit + 3);
    end
  endtask

  task automatic case_drift(int shift);
    string label = $sformatf("drift %0d", shift);
    int target = expected_operating(20 + shift);
    int reached = -1;
    int last_trial = -100;
    int trials = 0;
    enable(20);
    check_calibration(20, label);
    onset_code = 20 + shift;
    // Sampled in slot 9, where a trial bit has already returned to the operating code
    for (int b = FIRST_SEARCH_BIT; b < FIRST_SEARCH_BIT + DRIFT_BOUND_BITS + 16; b++) begin
      wait_slot(b * 10 + 9);
      if (window_total(b) == 4 && window_gain[b][1] >= 0 && window_gain[b][7] >= 0) begin
        check(b - last_trial >= 8, $sformatf("%s: trial bits %0d and %0d too close", label, last_trial, b));
        last_trial = b;
        trials++;
      end
      if (reached < 0 && int'(gain) == target) reached = b;
      if (reached >= 0) check(int'(gain) == target, $sformatf("%s: code left %0d at bit %0d", label, target, b));
    end
    check(reached >= 0 && reached - FIRST_SEARCH_BIT <= DRIFT_BOUND_BITS,
          $sformatf("%s: operating code %0d not reached within %0d bits", label, target, DRIFT_BOUND_BITS));
    $display("case g, onset moved by %0d: operating code %0d reached %0d bits after calibration, %0d trials",
             shift, target, reached - FIRST_SEARCH_BIT, trials);
  endtask

  // SEQUENCE
  initial begin
    failures = 0;
    clear_records();

    for (int p = 0; p < 10; p++) case_acquire(p);
    case_stray(3);
    case_stray(9);
    case_calibration(20, -1);
    case_calibration(20, 2);
    case_calibration(0, -1);
    case_calibration(5, -1);
    case_calibration(31, -1);
    case_calibration(32, -1);
    case_disable();
    case_loss(-1, "");
    for (int p = 0; p < 10; p++)
      if (p != 3) case_loss(p, $sformatf("pulse slot %0d", p));
    case_drift(3);
    case_drift(-3);

    $display("failures = %0d", failures);
    $finish;
  end

  // Guard against a hung case
  initial begin
    #5ms;
    $display("  FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
