// Training sequencer

module newel_sequencer #(
  parameter int Pins     = 8,
  parameter int Latency  = 9,
  parameter int Dwell    = 4,
  parameter int Settle   = 2,
  parameter int Sync     = 3,
  parameter int TrimWait = 8,
  parameter int MinRun   = 4,
  parameter bit TrimRaisesThreshold = 1'b1
) (
  input  logic        clock,
  input  logic        reset_n,

  input  logic        start,
  input  logic        wake,
  input  logic [11:0] timeout,

  // Codes now applied
  input  logic [6:0]  code_dqs,
  input  logic [5:0]  code_vref,
  input  logic [2*Pins-1:0][5:0] code_trim,

  // Receive path
  input  logic [Pins-1:0][15:0] raw_word,
  input  logic [Pins-1:0]       word_error,
  input  logic [Pins-1:0][15:0] aligned,
  input  logic [Pins-1:0]       marker_found,
  input  logic [Pins-1:0][3:0]  marker_rotation,

  // ZQ comparator
  input  logic        zq_out,
  output logic        zq_clock,
  output logic        zq_swap,
  output logic [1:0]  zq_select,

  // Register writes
  output logic        pullup_write,
  output logic        pulldown_write,
  output logic        odt_write,
  output logic        vref_write,
  output logic        dqs_write,
  output logic        edges_write,
  output logic [2*Pins-1:0] trim_write,
  output logic        framing_write,
  output logic [5:0]  zq_value,
  output logic [5:0]  vref_value,
  output logic [6:0]  dqs_value,
  output logic [6:0]  left_edge,
  output logic [6:0]  right_edge,
  output logic [2*Pins-1:0][5:0] trim_value,
  output logic [Pins-1:0][3:0] rotation_value,
  output logic [Pins-1:0][1:0] word_delay_value,

  // Analog and data path control
  output logic        calibrate,
  output logic        driver_enable,
  output logic [1:0]  transmit_source,
  output logic        divider_reset,
  output logic        fifo_restart,

  // Status
  output logic        done,
  output logic        valid,
  output logic        error,
  output logic        timed_out,
  output logic        zq_warning,
  output logic [3:0]  failed_state,
  output logic [3:0]  state
);

  typedef enum logic [3:0] {
    Idle       = 4'd0,
    Prepare    = 4'd1,
    ZqPullup   = 4'd2,
    ZqPulldown = 4'd3,
    ZqOdt      = 4'd4,
    Trim       = 4'd5,
    DqsScan    = 4'd6,
    DqsMove    = 4'd7,
    VrefScan   = 4'd8,
    Rephase    = 4'd9,
    Framing    = 4'd10,
    WakeScan   = 4'd11,
    WakeBisect = 4'd12,
    Wake       = 4'd13,
    DqsRescan  = 4'd14
  } state_t;

  localparam logic [1:0] SourceData    = 2'd0;
  localparam logic [1:0] SourcePrbs    = 2'd1;
  localparam logic [1:0] SourceFraming = 2'd2;

  // ZQ step phases: settle, clock the comparator, wait out its synchroniser, then swap
  localparam int ZqClockA = Settle;
  localparam int ZqReadA  = ZqClockA + 1 + Sync;
  localparam int ZqClockB = ZqReadA + Settle;
  localparam int ZqReadB  = ZqClockB + 1 + Sync;

  // The words that trim and framing read arrive two clocks before their error flags
  localparam int TrimCountStart = Latency + 2;
  localparam int TrimCountEnd   = TrimCountStart + TrimWait;
  localparam int TrimHalf       = 4 * TrimWait;

  localparam logic [6:0] ZqLowest  = 7'd10;
  localparam logic [6:0] ZqHighest = 7'd57;

  // A pin delayed by two words shows its new rotation five clocks after the framing write, so
  // the check of the aligned words starts then
  localparam int FramingObserve = Latency + 7;
  localparam int FramingVerify  = FramingObserve + 13;

  // History of what each clock sampled, so that a count arriving Latency clocks later is
  // credited to the code that produced it
  typedef struct packed {
    logic       count;
    logic       last;
    logic [6:0] code;
  } sample_t;

  state_t  current;
  state_t  return_state;
  sample_t history [Latency];
  logic [11:0] state_clocks;
  logic        timeout_due;
  logic [5:0]  phase;
  logic [2:0]  bit_index;
  logic        last_bit;
  logic [5:0]  zq_code;
  logic [5:0]  zq_low;
  logic        zq_pass;
  logic        decision_a;
  logic        zq_first;
  logic        zq_synced;
  logic        full_training;
  logic        error_seen;

  // Scans
  logic [6:0]  scan_code;
  logic [1:0]  dwell_position;
  logic        issuing;
  logic        sample_failed;
  logic        seen_fail;
  logic        in_run;
  logic        run_found;
  logic [6:0]  run_first;
  logic [6:0]  run_last;
  logic        run_whole;
  logic [6:0]  run_centre;
  logic [6:0]  fail_before;
  logic [6:0]  fail_after;
  logic [6:0]  last_fail;
  logic [6:0]  trained_width;
  logic [6:0]  applied_dqs;
  logic [5:0]  vref_trained;
  logic [5:0]  vref_margin;
  logic        margin_applied;

  // Moves and bisection
  logic [6:0]  move_target;
  logic        at_target;
  logic        moved_down;
  logic        move_measure;
  logic [1:0]  measure_position;
  logic        measuring;
  logic        bisect_right;
  logic        bisect_wide;
  logic [6:0]  bisect_centre;
  logic [6:0]  bisect_low;
  logic [6:0]  bisect_high;

  // Trim
  logic [2*Pins-1:0][6:0] ones;
  logic [2*Pins-1:0][5:0] trim_work;

  // Framing
  logic [Pins-1:0]      marker_seen;
  logic [Pins-1:0]      marker_twice;
  logic [Pins-1:0][1:0] marker_clock;
  logic [3:0]           marker_slots;
  logic [2:0]           verify_markers;
  logic                 verify_failed;

  assign state = current;

  // Comparator output synchroniser
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      zq_first  <= 1'b0;
      zq_synced <= 1'b0;
    end else begin
      zq_first  <= zq_out;
      zq_synced <= zq_first;
    end
  end

  function automatic logic [6:0] midpoint(input logic [6:0] low, input logic [6:0] high);
    return 7'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  // A run long enough to end a scan; the wake-up's must not be much wider than the trained one
  function automatic logic whole_run(input logic wake_up, input logic [6:0] first, input logic [6:0] last,
                                     input logic [6:0] width);
    if (wake_up)
      return last - first <= width + (width >> 2);
    else
      return last - first + 7'd1 >= 7'(MinRun);
  endfunction

  function automatic sample_t kept_sample(input sample_t sample, input logic keep);
    sample_t kept;
    kept       = sample;
    kept.count = sample.count && keep;
    return kept;
  endfunction

  // Middle of the two ZQ passes, summed in 8 bits because 63 + 63 + 2 from a shorted reference
  // wraps to 0 in 7
  function automatic logic [6:0] zq_middle(input logic [5:0] low, input logic [5:0] high);
    return 7'(({2'b0, low} + {2'b0, high} + 8'd2) >> 1);
  endfunction

  function automatic logic [6:0] wake_sample_code(input logic [4:0] sample);
    return {sample[4:1], sample[0], 2'b00};
  endfunction

  // Next code on the way to a target: the coarse tap moves one step, the fine part jumps
  function automatic logic [6:0] next_move_code(input logic [3:0] from, input logic [6:0] target);
    if (from < target[6:3])
      return {from + 4'd1, target[2:0]};
    else if (from > target[6:3])
      return {from - 4'd1, target[2:0]};
    else
      return target;
  endfunction

  always_ff @(posedge clock or negedge reset_n) begin
    // Values worked out within one clock
    sample_t push;
    sample_t arriving;
    state_t  next;
    logic    result_ready;
    logic    result_pass;
    logic [6:0] result_code;
    logic    fail_now;
    logic [5:0] trial;
    logic    decision_b;
    logic    take_trial;
    logic [5:0] kept;
    logic [6:0] final_with_trial;
    logic [6:0] final_with_code;
    logic [6:0] zq_final;
    logic [5:0] start_bit;
    logic [15:0] pin_word;
    logic [3:0] rising_ones;
    logic [3:0] falling_ones;
    logic [2*Pins-1:0][5:0] trim_kept;
    logic    any_end;
    logic [6:0] last_index;
    logic [6:0] last_code;
    logic [6:0] scan_index;
    logic [1:0] position;
    logic [6:0] applied;
    logic    open_on_pass;
    logic [6:0] first_on_pass;
    logic    closed_on_pass;
    logic    closed_on_fail;
    logic    closed;
    logic [6:0] centre;
    logic [5:0] margin;
    logic [6:0] step;
    logic [1:0] latest;
    logic [2:0] candidates;

    push         = '0;
    arriving     = history[Latency-1];
    next         = current;
    result_ready = 1'b0;
    result_pass  = 1'b0;
    result_code  = arriving.code;
    fail_now     = 1'b0;
    trial        = '0;
    decision_b   = 1'b0;
    take_trial   = 1'b0;
    kept         = '0;
    final_with_trial = '0;
    final_with_code  = '0;
    zq_final     = '0;
    start_bit    = '0;
    pin_word     = '0;
    rising_ones  = '0;
    falling_ones = '0;
    trim_kept    = '0;
    any_end      = 1'b0;
    last_index   = '0;
    last_code    = '0;
    scan_index   = '0;
    position     = '0;
    applied      = '0;
    open_on_pass   = 1'b0;
    first_on_pass  = '0;
    closed_on_pass = 1'b0;
    closed_on_fail = 1'b0;
    closed         = 1'b0;
    centre       = '0;
    margin       = '0;
    step         = '0;
    latest       = '0;
    candidates   = '0;
    if (!reset_n) begin
      current          <= Idle;
      return_state     <= Idle;
      for (int index = 0; index < Latency; index++)
        history[index] <= '0;
      state_clocks     <= '0;
      timeout_due      <= 1'b0;
      phase            <= '0;
      bit_index        <= '0;
      last_bit         <= 1'b0;
      zq_code          <= '0;
      zq_low           <= '0;
      zq_pass          <= 1'b0;
      decision_a       <= 1'b0;
      full_training    <= 1'b0;
      error_seen       <= 1'b0;
      scan_code        <= '0;
      dwell_position   <= '0;
      issuing          <= 1'b0;
      sample_failed    <= 1'b0;
      seen_fail        <= 1'b0;
      in_run           <= 1'b0;
      run_found        <= 1'b0;
      run_first        <= '0;
      run_last         <= '0;
      run_whole        <= 1'b0;
      run_centre       <= '0;
      fail_before      <= '0;
      fail_after       <= '0;
      last_fail        <= '0;
      trained_width    <= '0;
      applied_dqs      <= '0;
      vref_trained     <= '0;
      vref_margin      <= '0;
      margin_applied   <= 1'b0;
      move_target      <= '0;
      at_target        <= 1'b0;
      moved_down       <= 1'b0;
      move_measure     <= 1'b0;
      measure_position <= '0;
      measuring        <= 1'b0;
      bisect_right     <= 1'b0;
      bisect_low       <= '0;
      bisect_high      <= '0;
      bisect_wide      <= 1'b0;
      bisect_centre    <= '0;
      ones             <= '0;
      trim_work        <= '0;
      marker_seen      <= '0;
      marker_twice     <= '0;
      marker_clock     <= '0;
      marker_slots     <= '0;
      verify_markers   <= '0;
      verify_failed    <= 1'b0;
      zq_clock         <= 1'b0;
      zq_swap          <= 1'b0;
      zq_select        <= '0;
      pullup_write     <= 1'b0;
      pulldown_write   <= 1'b0;
      odt_write        <= 1'b0;
      vref_write       <= 1'b0;
      dqs_write        <= 1'b0;
      edges_write      <= 1'b0;
      trim_write       <= '0;
      framing_write    <= 1'b0;
      zq_value         <= '0;
      vref_value       <= '0;
      dqs_value        <= '0;
      left_edge        <= '0;
      right_edge       <= '0;
      trim_value       <= '0;
      rotation_value   <= '0;
      word_delay_value <= '0;
      calibrate        <= 1'b0;
      driver_enable    <= 1'b1;
      transmit_source  <= SourceData;
      divider_reset    <= 1'b0;
      fifo_restart     <= 1'b0;
      done             <= 1'b0;
      valid            <= 1'b0;
      error            <= 1'b0;
      timed_out        <= 1'b0;
      zq_warning       <= 1'b0;
      failed_state     <= '0;
    end else begin
      pullup_write   <= 1'b0;
      pulldown_write <= 1'b0;
      odt_write      <= 1'b0;
      vref_write     <= 1'b0;
      dqs_write      <= 1'b0;
      edges_write    <= 1'b0;
      trim_write     <= '0;
      framing_write  <= 1'b0;
      zq_clock       <= 1'b0;
      fifo_restart   <= 1'b0;

      // Take the pins' error flags together once more, because their wires and their OR take
      // most of a clock
      error_seen <= |word_error;

      // Follow the SAR bit a clock late, which is early enough because every bit is held for
      // more than ten clocks before its decision
      last_bit <= bit_index == 3'd0;

      // Credit the errors now arriving to the code applied Latency clocks ago
      if (arriving.count) begin
        if (arriving.last) begin
          result_ready  = 1'b1;
          result_pass   = !(sample_failed || error_seen);
          sample_failed <= 1'b0;
        end else begin
          sample_failed <= sample_failed || error_seen;
        end
      end

      case (current)

        Idle: begin
          transmit_source <= SourceData;
          calibrate       <= 1'b0;
          driver_enable   <= 1'b1;
          if (start) begin
            done          <= 1'b0;
            valid         <= 1'b0;
            error         <= 1'b0;
            timed_out     <= 1'b0;
            zq_warning    <= 1'b0;
            failed_state  <= '0;
            full_training <= 1'b1;
            next          = Prepare;
          end else if (wake) begin
            done          <= 1'b0;
            full_training <= 1'b0;
            next          = Wake;
          end
        end

        // Re-phase the divider and the FIFO so that the scans see data
        Prepare, Rephase: begin
          transmit_source <= SourcePrbs;
          divider_reset   <= phase < 6'd2;
          fifo_restart    <= phase == 6'd5;
          phase           <= phase + 6'd1;
          if (phase == 6'd9) begin
            phase <= '0;
            if (current == Prepare)
              next = ZqPullup;
            else
              next = Framing;
          end
        end

        // SAR on each code, each decision taken at both input orders of the comparator
        ZqPullup, ZqPulldown, ZqOdt: begin
          trial          = zq_code | (6'd1 << bit_index);
          decision_b     = !zq_synced;
          driver_enable  <= 1'b0;
          zq_select      <= (current == ZqPullup) ? 2'd0 : (current == ZqPulldown) ? 2'd1 : 2'd2;
          phase          <= phase + 6'd1;

          if (phase == 6'd0) begin
            if (state_clocks == '0) begin
              trial     = 6'd32;
              zq_code   <= '0;
              zq_pass   <= 1'b0;
              bit_index <= 3'd5;
            end
            zq_value       <= trial;
            pullup_write   <= current == ZqPullup;
            pulldown_write <= current == ZqPulldown;
            odt_write      <= current == ZqOdt;
            zq_swap        <= 1'b0;
          end
          if (phase == 6'(ZqClockA) || phase == 6'(ZqClockB))
            zq_clock <= 1'b1;
          if (phase == 6'(ZqReadA)) begin
            decision_a <= zq_synced;
            zq_swap    <= 1'b1;
          end
          if (phase == 6'(ZqReadB)) begin
            phase   <= '0;
            zq_swap <= 1'b0;

            // The first pass keeps a bit only when both input orders find the trial too weak,
            // the second clears it only when both find it strong enough. The two results bound
            // the codes inside the comparator's offset, and the code is their middle.
            take_trial = zq_pass ? (decision_a || decision_b) : (decision_a && decision_b);
            kept       = take_trial ? trial : zq_code;
            zq_code <= kept;

            // Work out the middle for both outcomes, so the late decision only picks one
            final_with_trial = zq_middle(zq_low, trial);
            final_with_code  = zq_middle(zq_low, zq_code);
            zq_final         = take_trial ? final_with_trial : final_with_code;

            if (!last_bit) begin
              bit_index <= bit_index - 3'd1;
            end else if (!zq_pass) begin
              zq_low    <= kept;
              zq_pass   <= 1'b1;
              zq_code   <= '0;
              bit_index <= 3'd5;

              // Write the reset code, which the second pass tries first anyway, so that a
              // failed search leaves no trial code behind
              zq_value       <= 6'd32;
              pullup_write   <= current == ZqPullup;
              pulldown_write <= current == ZqPulldown;
              odt_write      <= current == ZqOdt;

              // No code too weak at all means no reference
              if (kept == 6'd0)
                fail_now = 1'b1;
            end else begin
              zq_value       <= (zq_final >= 7'd63) ? 6'd32 : zq_final[5:0];
              pullup_write   <= current == ZqPullup;
              pulldown_write <= current == ZqPulldown;
              odt_write      <= current == ZqOdt;
              if (take_trial ? final_with_trial >= 7'd63 : final_with_code >= 7'd63)
                fail_now = 1'b1;
              else if (current == ZqPullup)
                next = ZqPulldown;
              else if (current == ZqPulldown)
                next = ZqOdt;
              else
                next = Trim;

              // Flag a code that trains but lies outside the design range
              if (zq_final < ZqLowest || (zq_final > ZqHighest && zq_final < 7'd63))
                zq_warning <= 1'b1;
            end
          end
        end

        // Offset trim of every slicer at once with the inputs shorted to Vref
        Trim: begin
          driver_enable <= 1'b1;
          calibrate     <= 1'b1;
          phase         <= phase + 6'd1;
          if (phase == 6'd0) begin
            start_bit = (state_clocks == '0) ? 6'd32 : (6'd1 << bit_index);
            if (state_clocks == '0) begin
              bit_index <= 3'd5;
              trim_work <= '0;
            end
            for (int slicer = 0; slicer < 2 * Pins; slicer++)
              trim_value[slicer] <= ((state_clocks == '0) ? 6'd0 : trim_work[slicer]) | start_bit;
            trim_write <= '1;
            ones       <= '0;
          end

          // Count ones after the latency, even bits from the rising-edge slicer
          if (phase >= 6'(TrimCountStart) && phase < 6'(TrimCountEnd)) begin
            for (int pin = 0; pin < Pins; pin++) begin
              pin_word     = raw_word[pin];
              rising_ones  = '0;
              falling_ones = '0;
              for (int bit_number = 0; bit_number < 8; bit_number++) begin
                rising_ones  += 4'(pin_word[2*bit_number]);
                falling_ones += 4'(pin_word[2*bit_number+1]);
              end
              ones[2*pin]   <= ones[2*pin] + 7'(rising_ones);
              ones[2*pin+1] <= ones[2*pin+1] + 7'(falling_ones);
            end
          end

          // A slicer that reads high has its threshold below Vref, so the bit on trial stays when
          // a higher code raises the threshold
          if (phase == 6'(TrimCountEnd)) begin
            for (int slicer = 0; slicer < 2 * Pins; slicer++)
              trim_kept[slicer] = ((ones[slicer] > 7'(TrimHalf)) == TrimRaisesThreshold)
                                  ? code_trim[slicer] : (code_trim[slicer] & ~(6'd1 << bit_index));
            trim_work <= trim_kept;
            if (last_bit) begin
              trim_value <= trim_kept;
              trim_write <= '1;
            end else begin
              phase     <= '0;
              bit_index <= bit_index - 3'd1;
            end
          end

          // Check the trained codes a clock later, from their register
          if (phase == 6'(TrimCountEnd + 1)) begin
            any_end = 1'b0;
            for (int slicer = 0; slicer < 2 * Pins; slicer++)
              any_end = any_end || trim_work[slicer] == 6'd0 || trim_work[slicer] == 6'd63;
            if (any_end)
              fail_now = 1'b1;
            else
              next = DqsScan;
          end
        end

        // One pass over every code, up to the end of the earliest whole passing run
        DqsScan, DqsRescan, WakeScan, VrefScan: begin
          calibrate       <= 1'b0;
          transmit_source <= SourcePrbs;
          last_index = (current == WakeScan) ? 7'd31 : (current == VrefScan) ? 7'd63 : 7'd127;
          last_code  = (current == WakeScan) ? wake_sample_code(last_index[4:0]) : last_index;
          scan_index = (state_clocks == '0) ? 7'd0 : scan_code;
          position  = (state_clocks == '0) ? 2'd0 : dwell_position;
          applied   = (current == WakeScan) ? wake_sample_code(scan_index[4:0]) : scan_index;

          if (state_clocks == '0) begin
            seen_fail <= current == VrefScan;
            in_run    <= 1'b0;
            run_found <= 1'b0;
          end

          if (issuing || state_clocks == '0) begin
            if (position == '0) begin
              if (current == VrefScan) begin
                vref_value <= applied[5:0];
                vref_write <= 1'b1;
              end else begin
                dqs_value   <= applied;
                dqs_write   <= 1'b1;
                applied_dqs <= applied;
              end
            end
            // Count only the middle clocks of a dwell. The strobe's phase moves a code's first
            // beat by one, so the first word can still hold the last code's bits and the last
            // word the next code's.
            push.count = position != '0 && position != 2'(Dwell - 1);
            push.last  = position == 2'(Dwell - 2);
            push.code  = applied;
            issuing    <= 1'b1;
            if (position == 2'(Dwell - 1)) begin
              dwell_position <= '0;
              scan_code      <= scan_index + 7'd1;
              if (scan_index == last_index)
                issuing <= 1'b0;
            end else begin
              dwell_position <= position + 2'd1;
              scan_code      <= scan_index;
            end
          end

          // Runs: every state needs failing codes on both sides of a run, except Vref,
          // whose range may end inside the eye. Both outcomes are worked out from registers and
          // the error flags only choose between them, because they arrive late in the clock.
          // The run's length check and centre are kept in registers beside its edges.
          open_on_pass   = in_run || seen_fail;
          first_on_pass  = in_run ? run_first : result_code;
          closed_on_pass = current == VrefScan && result_code == last_code && open_on_pass &&
                           whole_run(1'b0, first_on_pass, result_code, trained_width);
          closed_on_fail = in_run && run_whole;
          closed         = result_pass ? closed_on_pass : closed_on_fail;

          if (result_ready && !run_found) begin
            if (result_pass) begin
              in_run <= open_on_pass;
              if (open_on_pass) begin
                run_first  <= first_on_pass;
                run_last   <= result_code;
                run_whole  <= whole_run(current == WakeScan, first_on_pass, result_code, trained_width);
                run_centre <= midpoint(first_on_pass, result_code);
              end
              if (!in_run && seen_fail)
                fail_before <= last_fail;
            end else begin
              in_run    <= 1'b0;
              seen_fail <= 1'b1;
              last_fail <= result_code;
              if (closed_on_fail)
                fail_after <= result_code;
            end
            if (closed) begin
              run_found <= 1'b1;
              issuing   <= 1'b0;
            end else if (result_code == last_code) begin
              fail_now = 1'b1;
            end
          end

          // Act on the run once it is found
          if (run_found && state_clocks != '0) begin
            centre = run_centre;
            case (current)
              DqsScan: begin
                left_edge   <= run_first;
                right_edge  <= run_last;
                edges_write <= 1'b1;
                if (centre == 7'd0 || centre == 7'd127) begin
                  fail_now = 1'b1;
                end else begin
                  move_target  <= centre;
                  move_measure <= 1'b0;
                  return_state <= VrefScan;
                  next         = DqsMove;
                end
              end

              // The run found at the wake-up's Vref is the one kept, and its width bounds the
              // wake-up's runs
              DqsRescan: begin
                left_edge     <= run_first;
                right_edge    <= run_last;
                edges_write   <= 1'b1;
                trained_width <= run_last - run_first;
                if (centre == 7'd0 || centre == 7'd127) begin
                  fail_now = 1'b1;
                end else begin
                  move_target    <= centre;
                  move_measure   <= 1'b0;
                  return_state   <= Rephase;
                  next           = DqsMove;
                  vref_value     <= vref_trained;
                  vref_write     <= 1'b1;
                  margin_applied <= 1'b0;
                end
              end

              WakeScan: begin
                bisect_right <= 1'b1;
                bisect_low   <= run_last;
                bisect_high  <= fail_after;
                next         = WakeBisect;
              end

              // Scan the strobe again at a Vref halfway from the centre to the last passing code,
              // where the wake-up scans too, so that both trainings find the same runs. At the
              // reset Vref code 0 can pass, which hides the earliest run.
              default: begin
                margin = 6'(centre + ((run_last - centre) >> 1));
                vref_trained <= centre[5:0];
                vref_margin  <= margin;
                vref_write   <= 1'b1;
                if (centre == 7'd0 || centre == 7'd63) begin
                  vref_value <= centre[5:0];
                  fail_now = 1'b1;
                end else begin
                  vref_value     <= margin;
                  margin_applied <= 1'b1;
                  move_target    <= '0;
                  move_measure   <= 1'b0;
                  return_state   <= DqsRescan;
                  next           = DqsMove;
                end
              end
            endcase
          end
        end

        // Walk the code one coarse tap at a time, a load every other clock, then optionally
        // measure it. The code is compared with its target in the first clock and in the clock
        // after each load, so the step starts from a register.
        DqsMove: begin
          transmit_source <= SourcePrbs;
          if (!measuring) begin
            if (state_clocks == '0 || phase[0] == 1'b1) begin
              at_target  <= applied_dqs == move_target;
              moved_down <= move_target < applied_dqs;
              phase      <= '0;
            end else if (!at_target) begin
              step = next_move_code(applied_dqs[6:3], move_target);
              dqs_value   <= step;
              dqs_write   <= 1'b1;
              applied_dqs <= step;
              phase       <= 6'd1;

              // A downward move shortens the strobe phase in flight, which can upset the next
              // word, so the measurement after it discards one more clock before it counts
              if (step == move_target && move_measure) begin
                measuring        <= 1'b1;
                measure_position <= moved_down ? 2'd0 : 2'd1;
              end
            end else if (move_measure) begin
              measuring        <= 1'b1;
              measure_position <= 2'd1;
            end else begin
              next = return_state;
            end
          end else begin
            phase <= '0;

            // Count the middle clocks of a dwell, as the scans do
            if (measure_position != 2'(Dwell - 1)) begin
              push.count = measure_position != '0;
              push.last  = measure_position == 2'(Dwell - 2);
              push.code  = move_target;
              measure_position <= measure_position + 2'd1;
            end
            // Narrow the bisection here, so the next step starts from registers
            if (result_ready) begin
              measuring <= 1'b0;
              if (bisect_right == result_pass)
                bisect_low <= move_target;
              else
                bisect_high <= move_target;
              next = return_state;
            end
          end
        end

        // Bisect the right edge, then the left edge, each within half a tap. The first clock
        // takes the span and the centre into registers and the second acts on them.
        WakeBisect: begin
          if (phase == '0) begin
            phase         <= 6'd1;
            bisect_wide   <= bisect_high - bisect_low > 7'd1;
            bisect_centre <= midpoint(bisect_high, right_edge);
          end else if (bisect_wide) begin
            move_target  <= midpoint(bisect_low, bisect_high);
            move_measure <= 1'b1;
            return_state <= WakeBisect;
            next         = DqsMove;
          end else if (bisect_right) begin
            phase        <= '0;
            right_edge   <= bisect_low;
            bisect_right <= 1'b0;
            bisect_low   <= fail_before;
            bisect_high  <= run_first;
          end else begin
            left_edge   <= bisect_high;
            edges_write <= 1'b1;
            if (bisect_centre == 7'd0 || bisect_centre == 7'd127) begin
              fail_now = 1'b1;
            end else begin
              move_target    <= bisect_centre;
              move_measure   <= 1'b0;
              return_state   <= Rephase;
              next           = DqsMove;
              vref_value     <= vref_trained;
              vref_write     <= 1'b1;
              margin_applied <= 1'b0;
            end
          end
        end

        // Framing: each pin finds the framing word, then all pins are brought to the latest
        Framing: begin
          transmit_source <= SourceFraming;
          phase <= phase + 6'd1;
          if (phase == '0) begin
            marker_seen    <= '0;
            marker_twice   <= '0;
            marker_slots   <= '0;
            verify_markers <= '0;
            verify_failed  <= 1'b0;
          end
          if (phase >= 6'(FramingObserve) && phase < 6'(FramingObserve + 4)) begin
            if (|marker_found)
              marker_slots[2'(phase - 6'(FramingObserve))] <= 1'b1;
            for (int pin = 0; pin < Pins; pin++) begin
              if (marker_found[pin]) begin
                marker_twice[pin]   <= marker_seen[pin];
                marker_seen[pin]    <= 1'b1;
                marker_clock[pin]   <= 2'(phase - 6'(FramingObserve));
                rotation_value[pin] <= marker_rotation[pin];
              end
            end
          end
          if (phase == 6'(FramingObserve + 4)) begin
            latest     = '0;
            candidates = '0;
            for (int slot = 0; slot < 4; slot++) begin
              if (marker_slots[slot] && !marker_slots[(slot + 1) % 4]) begin
                latest     = 2'(slot);
                candidates = candidates + 3'd1;
              end
            end
            for (int pin = 0; pin < Pins; pin++)
              word_delay_value[pin] <= latest - marker_clock[pin];
            framing_write <= 1'b1;
            if (!(&marker_seen) || |marker_twice || candidates != 3'd1)
              fail_now = 1'b1;
          end

          // Every pin must now give the same words, the framing word once in four
          if (phase >= 6'(FramingVerify - 3) && phase <= 6'(FramingVerify)) begin
            for (int pin = 1; pin < Pins; pin++)
              if (aligned[pin] != aligned[0])
                verify_failed <= 1'b1;
            if (aligned[0] == 16'h00ff)
              verify_markers <= verify_markers + 3'd1;
            else if (aligned[0] != 16'h0000)
              verify_failed <= 1'b1;
          end
          if (phase == 6'(FramingVerify + 1)) begin
            phase <= '0;
            if (verify_failed || verify_markers != 3'd1) begin
              fail_now = 1'b1;
            end else begin
              done <= 1'b1;
              if (full_training)
                valid <= 1'b1;
              next  = Idle;
            end
          end
        end

        // Wake-up keeps every code but the strobe's, and needs a valid full training
        Wake: begin
          if (!valid) begin
            fail_now = 1'b1;
          end else begin
            // Scan at a Vref with margin, where the failing gap between eyes is wide enough
            // for samples half a tap apart; the trained Vref returns before re-phasing
            applied_dqs    <= code_dqs;
            vref_trained   <= code_vref;
            vref_value     <= vref_margin;
            vref_write     <= 1'b1;
            margin_applied <= 1'b1;
            move_target    <= '0;
            move_measure   <= 1'b0;
            return_state   <= WakeScan;
            next           = DqsMove;
          end
        end

        default: next = Idle;
      endcase

      // Time-out of every state, compared a clock ahead so that it starts from a register. A
      // state's first clock takes no comparison made in the state before.
      timeout_due <= {1'b0, state_clocks} + 13'd1 >= {1'b0, timeout};
      if (current != Idle && timeout_due && (state_clocks != '0 || timeout == '0)) begin
        fail_now = 1'b1;
        timed_out <= 1'b1;
      end

      // A training that fails while the scans' Vref is applied leaves the trained Vref
      if (fail_now && margin_applied) begin
        vref_value     <= vref_trained;
        vref_write     <= 1'b1;
        margin_applied <= 1'b0;
      end

      if (fail_now) begin
        error           <= 1'b1;
        valid           <= 1'b0;
        done            <= 1'b0;
        failed_state    <= current;
        next            = Idle;
        phase           <= '0;
        measuring       <= 1'b0;
        issuing         <= 1'b0;
        divider_reset   <= 1'b0;
        calibrate       <= 1'b0;
        driver_enable   <= 1'b1;
        transmit_source <= SourceData;
      end

      // Drop what is still in flight when the state changes
      for (int index = Latency - 1; index > 0; index--)
        history[index] <= kept_sample(history[index-1], next == current);
      history[0] <= kept_sample(push, next == current);
      if (next != current) begin
        sample_failed <= 1'b0;
        phase         <= '0;
        run_found     <= 1'b0;
      end

      state_clocks <= (next != current) ? '0 : state_clocks + 12'd1;
      current      <= next;
    end
  end

endmodule
