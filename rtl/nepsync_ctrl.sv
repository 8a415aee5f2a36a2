// Start-up sequencer, band search, gain calibration, lock detector and register block of the nepsync clock spine.
module nepsync_ctrl #(
  parameter int PRESET_CYCLES  = 120,
  parameter int ENABLE_SPACING = 16,
  parameter int SETTLE_CYCLES  = 16,
  parameter int COUNT_WINDOW   = 64,
  parameter int LOCK_WINDOW    = 128,
  parameter int CLEAN_SAMPLES  = 512,
  parameter int CAL_TIMEOUT    = 800,
  parameter int COUNT_TIMEOUT  = 32,
  parameter int GAIN_SETTLE    = 32,
  parameter int GAIN_WINDOW    = 256,
  parameter int GAIN_SCALE     = 200,
  parameter int GAIN_MIN_DIFFERENCE = 4,
  parameter int K_DEFAULT      = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       reference_delayed,
  input  logic       feedback_delayed,
  input  logic       up,
  input  logic       dn,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [1:0] n_sel,
  output logic [2:0] band,
  output logic [5:0] icp,
  output logic [3:0] ring_en,
  output logic       hold,
  output logic       preset_high,
  output logic       preset_low,
  output logic       lock,
  output logic       cal_fail
);

  // WIDTHS AND CONSTANTS
  localparam int SEARCH_LONGEST = (COUNT_WINDOW > LOCK_WINDOW) ? COUNT_WINDOW : LOCK_WINDOW;
  localparam int WINDOW_LONGEST = (SEARCH_LONGEST > GAIN_WINDOW) ? SEARCH_LONGEST : GAIN_WINDOW;
  localparam int WINDOW_TIMER_TOP = (WINDOW_LONGEST > COUNT_TIMEOUT) ? WINDOW_LONGEST : COUNT_TIMEOUT;
  localparam int WAIT_TOP = (PRESET_CYCLES > ENABLE_SPACING) ? PRESET_CYCLES : ENABLE_SPACING;
  localparam int SETTLE_TOP = (SETTLE_CYCLES > GAIN_SETTLE) ? SETTLE_CYCLES : GAIN_SETTLE;
  localparam int STEP_TOP = (WAIT_TOP > SETTLE_TOP) ? WAIT_TOP : SETTLE_TOP;
  localparam int SEQUENCE_TIMER_TOP = (STEP_TOP > CAL_TIMEOUT) ? STEP_TOP : CAL_TIMEOUT;

  localparam int COUNT_BITS = $clog2(WINDOW_LONGEST) + 2;  // saturates at four times the longest window
  localparam int WINDOW_BITS = $clog2(WINDOW_TIMER_TOP + 1);
  localparam int SEQUENCE_BITS = $clog2(SEQUENCE_TIMER_TOP + 1);
  localparam int CLEAN_BITS = $clog2(CLEAN_SAMPLES + 1);
  // k x GAIN_SCALE plus half the largest difference, for the rounding
  localparam int DIVIDEND_BITS = $clog2(7 * GAIN_SCALE + 2 ** (COUNT_BITS - 1) + 1);
  localparam int DIVISION_BITS = $clog2(DIVIDEND_BITS + 1);

  localparam logic [SEQUENCE_BITS-1:0] PRESET_LAST = SEQUENCE_BITS'(PRESET_CYCLES - 1);
  localparam logic [SEQUENCE_BITS-1:0] SPACING_LAST = SEQUENCE_BITS'(ENABLE_SPACING - 1);
  localparam logic [SEQUENCE_BITS-1:0] SETTLE_LAST = SEQUENCE_BITS'(SETTLE_CYCLES - 1);
  localparam logic [SEQUENCE_BITS-1:0] GAIN_SETTLE_LAST = SEQUENCE_BITS'(GAIN_SETTLE - 1);
  localparam logic [SEQUENCE_BITS-1:0] CAL_LAST = SEQUENCE_BITS'(CAL_TIMEOUT - 1);
  localparam logic [WINDOW_BITS-1:0] SEARCH_WINDOW_LAST = WINDOW_BITS'(COUNT_WINDOW - 1);
  localparam logic [WINDOW_BITS-1:0] LOCK_WINDOW_LAST = WINDOW_BITS'(LOCK_WINDOW - 1);
  localparam logic [WINDOW_BITS-1:0] GAIN_WINDOW_LAST = WINDOW_BITS'(GAIN_WINDOW - 1);
  localparam logic [WINDOW_BITS-1:0] TIMEOUT_LAST = WINDOW_BITS'(COUNT_TIMEOUT - 1);
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
  localparam logic [COUNT_BITS-1:0] SEARCH_TARGET = COUNT_BITS'(COUNT_WINDOW);
  localparam logic [COUNT_BITS-1:0] GAIN_TARGET = COUNT_BITS'(GAIN_WINDOW);
  localparam logic [COUNT_BITS-1:0] LOCK_LOW = COUNT_BITS'(LOCK_WINDOW - 1);
  localparam logic [COUNT_BITS-1:0] LOCK_HIGH = COUNT_BITS'(LOCK_WINDOW + 1);
  localparam logic [COUNT_BITS:0] DIFFERENCE_LEAST = (COUNT_BITS + 1)'(GAIN_MIN_DIFFERENCE);
  localparam logic [CLEAN_BITS-1:0] CLEAN_FULL = CLEAN_BITS'(CLEAN_SAMPLES);
  localparam logic [DIVIDEND_BITS-1:0] SCALE = DIVIDEND_BITS'(GAIN_SCALE);
  localparam logic [DIVISION_BITS-1:0] DIVISION_STEPS = DIVISION_BITS'(DIVIDEND_BITS);
  localparam logic [DIVIDEND_BITS-1:0] CODE_TOP = DIVIDEND_BITS'(63);
  localparam logic [1:0] MISSED_LIMIT = 2'd2;
  localparam logic [2:0] DIRTY_LIMIT = 3'd4;
  localparam logic [2:0] K_RESET = (K_DEFAULT < 1) ? 3'd1 : (K_DEFAULT > 7) ? 3'd7 : 3'(K_DEFAULT);

  typedef enum logic [3:0] {
    PRESET,
    ENABLE,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    CHECK_SETTLE,
    CHECK_COUNT,
    LEVEL_SETTLE,
    LEVEL_COUNT,
    RETURN_SETTLE,
    GAIN_DIVISION,
    RUN,
    FAILED
  } phase_t;

  typedef enum logic [1:0] {
    COUNT_IDLE,
    COUNT_ARM,
    COUNT_OPEN,
    COUNT_DRAIN
  } count_state_t;

  phase_t                   phase;
  logic [SEQUENCE_BITS-1:0] sequence_timer;

  // RESET RELEASE
  // rst_n asserts at once but is released through two flops, so that every clk flop leaves reset on the same edge.
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // REGISTERS
  logic       override_enable;
  logic [2:0] override_band;
  logic [2:0] pump_gain;
  logic       restart;       // one cycle after a write that reruns calibration
  logic       gain_written;  // one cycle after a write of k

  // Only the low bits of each write are stored. The sink is named unused_* so that lint ignores it.
  logic unused_write_bits;
  assign unused_write_bits = &{1'b0, reg_wdata[7:4]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      n_sel <= 2'd3;
      override_enable <= 1'b0;
      override_band <= 3'd0;
      pump_gain <= K_RESET;
      restart <= 1'b0;
      gain_written <= 1'b0;
    end else begin
      restart <= reg_we && (reg_addr == 2'd0 || reg_addr == 2'd1 || (reg_addr == 2'd3 && reg_wdata[0]));
      gain_written <= reg_we && reg_addr == 2'd2;
      if (reg_we) begin
        case (reg_addr)
          2'd0: n_sel <= reg_wdata[1:0];
          2'd1: {override_enable, override_band} <= reg_wdata[3:0];
          2'd2: pump_gain <= (reg_wdata[2:0] == 3'd0) ? 3'd1 : reg_wdata[2:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      2'd0: reg_rdata = {6'b000000, n_sel};
      2'd1: reg_rdata = {4'b0000, override_enable, override_band};
      2'd2: reg_rdata = {5'b00000, pump_gain};
      default: reg_rdata = {2'b00, band, hold, cal_fail, lock};
    endcase
  end

  // FB DOMAIN
  // While count_request is low every flop here holds its reset value at its input, and count_request stays
  // low from reset until the first window, so rst_n may be released on any fb edge.
  logic                  count_request;
  logic                  request_meta;
  logic                  request_sync;
  logic                  count_ack;
  logic [COUNT_BITS-1:0] fb_count;
  logic                  fb_full;  // fb_count has saturated, kept in a flop off the counter's carry path

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      count_ack <= 1'b0;
      fb_count <= '0;
      fb_full <= 1'b0;
    end else begin
      request_meta <= count_request;
      request_sync <= request_meta;
      count_ack <= request_sync;
      if (request_sync && !count_ack) begin
        fb_count <= COUNT_BITS'(1);
        fb_full <= 1'b0;
      end else if (request_sync && !fb_full) begin
        fb_count <= fb_count + 1'b1;
        fb_full <= fb_count == COUNT_FULL - 1'b1;
      end
    end
  end

  // COUNT HANDSHAKE
  // fb_count is read only after count_ack has been seen high and then low again, when it has stopped.
  // A window that gets no answer reads as zero, so a dead fb can never hang the sequence.
  logic                   ack_meta;
  logic                   ack_sync;
  count_state_t           count_state;
  logic [WINDOW_BITS-1:0] window_timer;
  logic [WINDOW_BITS-1:0] window_last;
  logic                   ack_seen;
  logic                   count_start;
  logic                   count_done;
  logic [COUNT_BITS-1:0]  count_value;
  logic                   count_missed;  // the window got no answer and reads as zero

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
    end else begin
      ack_meta <= count_ack;
      ack_sync <= ack_meta;
    end
  end

  assign count_start = (((phase == SEARCH_SETTLE || phase == CHECK_SETTLE) && sequence_timer == SETTLE_LAST)
                        || (phase == LEVEL_SETTLE && sequence_timer == GAIN_SETTLE_LAST)
                        || phase == RUN) && count_state == COUNT_IDLE && !restart;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count_state <= COUNT_IDLE;
      count_request <= 1'b0;
      window_timer <= '0;
      window_last <= '0;
      ack_seen <= 1'b0;
      count_done <= 1'b0;
      count_value <= '0;
      count_missed <= 1'b0;
    end else begin
      count_done <= 1'b0;
      if (restart) begin
        count_state <= COUNT_IDLE;
        count_request <= 1'b0;
      end else begin
        case (count_state)
          COUNT_IDLE: begin
            if (count_start) begin
              window_timer <= '0;
              window_last <= (phase == RUN) ? LOCK_WINDOW_LAST
                           : (phase == LEVEL_SETTLE) ? GAIN_WINDOW_LAST : SEARCH_WINDOW_LAST;
              ack_seen <= 1'b0;
              // An answer to an earlier window still high must fall first.
              if (ack_sync) begin
                count_state <= COUNT_ARM;
              end else begin
                count_state <= COUNT_OPEN;
                count_request <= 1'b1;
              end
            end
          end

          COUNT_ARM: begin
            if (!ack_sync) begin
              window_timer <= '0;
              count_state <= COUNT_OPEN;
              count_request <= 1'b1;
            end else if (window_timer == TIMEOUT_LAST) begin
              count_value <= '0;
              count_missed <= 1'b1;
              count_done <= 1'b1;
              count_state <= COUNT_IDLE;
            end else begin
              window_timer <= window_timer + 1'b1;
            end
          end

          COUNT_OPEN: begin
            if (ack_sync) ack_seen <= 1'b1;
            if (window_timer == window_last) begin
              window_timer <= '0;
              count_request <= 1'b0;
              count_state <= COUNT_DRAIN;
            end else begin
              window_timer <= window_timer + 1'b1;
            end
          end

          COUNT_DRAIN: begin
            if (ack_sync) ack_seen <= 1'b1;
            if (ack_seen && !ack_sync) begin
              count_value <= fb_count;
              count_missed <= 1'b0;
              count_done <= 1'b1;
              count_state <= COUNT_IDLE;
            end else if (window_timer == TIMEOUT_LAST) begin
              count_value <= '0;
              count_missed <= 1'b1;
              count_done <= 1'b1;
              count_state <= COUNT_IDLE;
            end else begin
              window_timer <= window_timer + 1'b1;
            end
          end
        endcase
      end
    end
  end

  // BAND SEARCH
  logic [1:0]            search_bit;
  logic [COUNT_BITS-1:0] kept_count;   // count of the last band that kept its bit
  logic [2:0]            other_band;   // band compared with the last count
  logic [COUNT_BITS-1:0] other_count;
  logic                  reaches_target;
  logic [2:0]            search_result;
  logic [COUNT_BITS-1:0] count_distance;
  logic [COUNT_BITS-1:0] other_distance;
  logic                  candidate_nearer;

  assign reaches_target = count_value >= SEARCH_TARGET;
  assign search_result = reaches_target ? band : band & ~(3'b001 << search_bit);
  assign count_distance = reaches_target ? count_value - SEARCH_TARGET : SEARCH_TARGET - count_value;
  assign other_distance = (other_count >= SEARCH_TARGET) ? other_count - SEARCH_TARGET
                                                         : SEARCH_TARGET - other_count;
  // The slower band counts four times its distance, since the ring tunes about three times as far below
  // vpreset as above it. A nearer slower band that its top could not reach left N = 7 without lock at ss.
  // A tie goes to the faster band.
  logic                  candidate_slower;
  logic [COUNT_BITS+1:0] count_weighted;
  logic [COUNT_BITS+1:0] other_weighted;
  assign candidate_slower = band > other_band;
  assign count_weighted = candidate_slower ? {count_distance, 2'b00} : {2'b00, count_distance};
  assign other_weighted = candidate_slower ? {2'b00, other_distance} : {other_distance, 2'b00};
  assign candidate_nearer = (count_weighted < other_weighted)
                            || (count_weighted == other_weighted && !candidate_slower);

  // GAIN CALIBRATION
  // The side level is the one on the lock point's side of vpreset: the lower one where the band runs at or
  // above the target at vpreset.
  logic                  side_low;        // the side level is the lower one
  logic                  preset_first;    // the count at vpreset comes first, with the band override
  logic [COUNT_BITS-1:0] first_count;
  logic                  first_failed;
  logic                  first_counted;
  logic                  count_failed;
  logic                  first_faster;
  logic [COUNT_BITS-1:0] faster_count;
  logic [COUNT_BITS-1:0] slower_count;
  logic                  gain_enough;
  logic                  gain_failed;
  logic                  gain_ready;
  logic                  chosen_fast;     // the chosen band's count at vpreset reached the search target
  logic [COUNT_BITS-1:0] gain_difference;  // kept for later writes of k
  logic                  gain_valid;
  logic                  division_request;
  logic                  division_done;

  // A saturated count says nothing of the gain.
  assign count_failed = count_missed || count_value == COUNT_FULL;
  // The difference is taken so that a ring that tunes gives a positive one on either side. The first count
  // is the side level's after a search and the count at vpreset with the override.
  assign first_faster = side_low == preset_first;
  assign faster_count = first_faster ? first_count : count_value;
  assign slower_count = first_faster ? count_value : first_count;
  assign gain_enough = {1'b0, faster_count} >= {1'b0, slower_count} + DIFFERENCE_LEAST;
  assign gain_failed = first_failed || count_failed || !gain_enough;
  assign chosen_fast = candidate_nearer ? reaches_target : other_count >= SEARCH_TARGET;
  assign gain_ready = phase == LEVEL_COUNT && count_done && first_counted;

  // SEQUENCE
  logic cal_judged;  // lock judged at the deadline

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= PRESET;
      sequence_timer <= '0;
      ring_en <= 4'b0000;
      hold <= 1'b1;
      preset_high <= 1'b0;
      preset_low <= 1'b0;
      band <= 3'd0;
      search_bit <= 2'd2;
      kept_count <= '0;
      other_band <= 3'd0;
      other_count <= '0;
      side_low <= 1'b0;
      preset_first <= 1'b0;
      first_count <= '0;
      first_failed <= 1'b0;
      first_counted <= 1'b0;
      gain_difference <= '0;
      gain_valid <= 1'b0;
      division_request <= 1'b0;
      cal_judged <= 1'b0;
      cal_fail <= 1'b0;
    end else if (restart) begin
      phase <= PRESET;
      sequence_timer <= '0;
      ring_en <= 4'b0000;
      hold <= 1'b1;
      preset_high <= 1'b0;
      preset_low <= 1'b0;
      band <= override_enable ? override_band : 3'd0;
      division_request <= 1'b0;
      cal_judged <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      division_request <= 1'b0;
      case (phase)
        PRESET: begin
          if (sequence_timer == PRESET_LAST) begin
            sequence_timer <= '0;
            ring_en <= 4'b0001;
            phase <= ENABLE;
          end else begin
            sequence_timer <= sequence_timer + 1'b1;
          end
        end

        ENABLE: begin
          if (sequence_timer == SPACING_LAST) begin
            sequence_timer <= '0;
            if (!ring_en[3]) begin
              ring_en <= {ring_en[2:0], 1'b1};
            end else if (override_enable) begin
              // No count of the override band exists, so it is counted at vpreset first.
              band <= override_band;
              preset_first <= 1'b1;
              first_counted <= 1'b0;
              phase <= LEVEL_SETTLE;
            end else begin
              band <= 3'b100;
              search_bit <= 2'd2;
              kept_count <= '0;
              phase <= SEARCH_SETTLE;
            end
          end else begin
            sequence_timer <= sequence_timer + 1'b1;
          end
        end

        SEARCH_SETTLE, CHECK_SETTLE: begin
          if (sequence_timer == SETTLE_LAST) begin
            sequence_timer <= '0;
            if (phase == SEARCH_SETTLE) phase <= SEARCH_COUNT;
            else phase <= CHECK_COUNT;
          end else begin
            sequence_timer <= sequence_timer + 1'b1;
          end
        end

        SEARCH_COUNT: begin
          if (count_done) begin
            if (reaches_target) kept_count <= count_value;
            if (search_bit != 2'd0) begin
              band <= search_result | (3'b001 << (search_bit - 1'b1));
              search_bit <= search_bit - 1'b1;
              phase <= SEARCH_SETTLE;
            end else if (search_result == 3'd7) begin
              // Band 7 was counted last and reached the target, so the lock point lies below vpreset.
              band <= 3'd7;
              side_low <= 1'b1;
              preset_low <= 1'b1;
              preset_first <= 1'b0;
              first_counted <= 1'b0;
              phase <= LEVEL_SETTLE;
            end else if (search_result == 3'd0) begin
              // Every bit dropped, so band 0 is counted against band 1, counted last.
              band <= 3'd0;
              other_band <= 3'd1;
              other_count <= count_value;
              phase <= CHECK_SETTLE;
            end else begin
              band <= search_result + 1'b1;
              other_band <= search_result;
              other_count <= reaches_target ? count_value : kept_count;
              phase <= CHECK_SETTLE;
            end
          end
        end

        CHECK_COUNT: begin
          if (count_done) begin
            if (!candidate_nearer) band <= other_band;
            side_low <= chosen_fast;
            preset_low <= chosen_fast;
            preset_high <= !chosen_fast;
            preset_first <= 1'b0;
            first_counted <= 1'b0;
            phase <= LEVEL_SETTLE;
          end
        end

        LEVEL_SETTLE: begin
          if (sequence_timer == GAIN_SETTLE_LAST) begin
            sequence_timer <= '0;
            phase <= LEVEL_COUNT;
          end else begin
            sequence_timer <= sequence_timer + 1'b1;
          end
        end

        // After a search the last count is at vpreset, where the loop is released, so no wait follows it.
        // With the override the count at vpreset comes first and shows the side, and vctrl settles back at
        // vpreset after the side count.
        LEVEL_COUNT: begin
          if (count_done && !first_counted) begin
            first_count <= count_value;
            first_failed <= count_failed;
            first_counted <= 1'b1;
            if (!preset_first) begin
              preset_high <= 1'b0;
              preset_low <= 1'b0;
              phase <= LEVEL_SETTLE;
            end else if (count_failed) begin
              cal_fail <= 1'b1;
              phase <= FAILED;
            end else begin
              side_low <= count_value >= GAIN_TARGET;
              preset_low <= count_value >= GAIN_TARGET;
              preset_high <= count_value < GAIN_TARGET;
              phase <= LEVEL_SETTLE;
            end
          end
        end

        RETURN_SETTLE: begin
          if (sequence_timer == GAIN_SETTLE_LAST) begin
            sequence_timer <= '0;
            division_request <= 1'b1;
            phase <= GAIN_DIVISION;
          end else begin
            sequence_timer <= sequence_timer + 1'b1;
          end
        end

        // An answer that ends in the cycle of the request belongs to an earlier division.
        GAIN_DIVISION: begin
          if (division_done && !division_request) begin
            hold <= 1'b0;
            phase <= RUN;
            sequence_timer <= '0;
          end
        end

        // Lock is judged at the deadline, because a loop that slips slowly can qualify once and drop again.
        // After it, a lock lost and not regained within CAL_TIMEOUT cycles fails in the same way.
        RUN: begin
          if (cal_judged && lock) begin
            sequence_timer <= '0;
          end else if (sequence_timer != CAL_LAST) begin
            sequence_timer <= sequence_timer + 1'b1;
          end else if (lock) begin
            cal_judged <= 1'b1;
            sequence_timer <= '0;
          end else begin
            hold <= 1'b1;
            cal_fail <= 1'b1;
            phase <= FAILED;
          end
        end

        FAILED: ;

        default: ;
      endcase

      // Both counts are in.
      if (gain_ready) begin
        preset_high <= 1'b0;
        preset_low <= 1'b0;
        if (gain_failed) begin
          cal_fail <= 1'b1;
          phase <= FAILED;
        end else begin
          gain_difference <= faster_count - slower_count;
          gain_valid <= 1'b1;
          if (preset_first) begin
            phase <= RETURN_SETTLE;
          end else begin
            division_request <= 1'b1;
            phase <= GAIN_DIVISION;
          end
        end
      end
    end
  end

  // GAIN DIVISION
  // round(k GAIN_SCALE / difference) within 1 to 63, one quotient bit a cycle
  logic [DIVISION_BITS-1:0] division_step;
  logic [DIVIDEND_BITS-1:0] quotient;   // dividend bits shift out as quotient bits shift in
  logic [COUNT_BITS-1:0]    remainder;
  logic [COUNT_BITS-1:0]    divisor;
  logic [DIVIDEND_BITS-1:0] dividend;
  logic [COUNT_BITS:0]      partial;
  logic                     partial_fits;
  logic [5:0]               gain_code;

  assign dividend = DIVIDEND_BITS'(pump_gain) * SCALE + DIVIDEND_BITS'(gain_difference[COUNT_BITS-1:1]);
  assign partial = {remainder, quotient[DIVIDEND_BITS-1]};
  assign partial_fits = partial >= {1'b0, divisor};
  assign gain_code = (quotient == '0) ? 6'd1 : (quotient > CODE_TOP) ? 6'd63 : quotient[5:0];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      division_step <= '0;
      quotient <= '0;
      remainder <= '0;
      divisor <= '0;
      division_done <= 1'b0;
    end else begin
      division_done <= 1'b0;
      if (division_request || (gain_written && gain_valid)) begin
        division_step <= DIVISION_STEPS;
        quotient <= dividend;
        remainder <= '0;
        divisor <= gain_difference;
      end else if (division_step != '0) begin
        quotient <= {quotient[DIVIDEND_BITS-2:0], partial_fits};
        remainder <= partial_fits ? COUNT_BITS'(partial - {1'b0, divisor}) : partial[COUNT_BITS-1:0];
        division_step <= division_step - 1'b1;
        if (division_step == DIVISION_BITS'(1)) division_done <= 1'b1;
      end
    end
  end

  // PUMP CODE
  // k x N until the first calibration ends
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) icp <= {K_RESET, 3'b000};
    else if (division_done) icp <= gain_code;
    else if (!gain_valid) icp <= {3'b000, pump_gain} * ({4'b0000, n_sel} + 6'd5);
  end

  // LOCK DETECTOR
  // up is captured at the rise of reference_delayed and dn at the rise of feedback_delayed, so a sample is clean
  // only while fb lags or leads the reference by less than the delay less the PFD's latency and reset pulse.
  logic                  up_captured;
  logic                  dn_captured;
  logic                  up_retimed;
  logic                  dn_meta;
  logic                  dn_synced;
  logic                  pfd_dirty;
  logic [CLEAN_BITS-1:0] clean_run;
  logic [2:0]            dirty_run;
  logic [1:0]            missed_windows;
  logic                  window_good;
  logic                  count_in_range;

  always_ff @(posedge reference_delayed or negedge reset_n) begin
    if (!reset_n) up_captured <= 1'b0;
    else up_captured <= up;
  end

  // A capture can go metastable when a PFD edge meets reference_delayed, so it is retimed at the falling clk
  // edge, which leaves it 3.5 ns or more to settle at any delay and duty in range and is far from the next capture.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) up_retimed <= 1'b0;
    else up_retimed <= up_captured;
  end

  always_ff @(posedge feedback_delayed or negedge reset_n) begin
    if (!reset_n) dn_captured <= 1'b0;
    else dn_captured <= dn;
  end

  // feedback_delayed drifts across the whole clk cycle while the loop slips, so dn's capture may change at any
  // clk edge and passes two flops. The first has a whole cycle to settle, and whichever value it settles to,
  // a dirty sample is at worst seen one cycle late, which costs nothing against a run of CLEAN_SAMPLES.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dn_meta <= 1'b0;
      dn_synced <= 1'b0;
    end else begin
      dn_meta <= dn_captured;
      dn_synced <= dn_meta;
    end
  end

  assign count_in_range = count_value >= LOCK_LOW && count_value <= LOCK_HIGH;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pfd_dirty <= 1'b0;
      clean_run <= '0;
      dirty_run <= 3'd0;
      missed_windows <= 2'd0;
      window_good <= 1'b0;
      lock <= 1'b0;
    end else begin
      pfd_dirty <= up_retimed | dn_synced;
      if (restart || phase != RUN) begin
        clean_run <= '0;
        dirty_run <= 3'd0;
        missed_windows <= 2'd0;
        window_good <= 1'b0;
        lock <= 1'b0;
      end else begin
        if (pfd_dirty) begin
          clean_run <= '0;
          if (dirty_run != DIRTY_LIMIT) dirty_run <= dirty_run + 1'b1;
        end else begin
          dirty_run <= 3'd0;
          if (clean_run != CLEAN_FULL) clean_run <= clean_run + 1'b1;
        end

        if (count_done) begin
          window_good <= count_in_range;
          if (count_in_range) missed_windows <= 2'd0;
          else if (missed_windows != MISSED_LIMIT) missed_windows <= missed_windows + 1'b1;
        end

        if (lock) begin
          if (missed_windows == MISSED_LIMIT || dirty_run == DIRTY_LIMIT) lock <= 1'b0;
        end else if (window_good && clean_run == CLEAN_FULL) begin
          lock <= 1'b1;
        end
      end
    end
  end

endmodule
