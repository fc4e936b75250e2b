// Band search
`timescale 1ns/1fs

module band_search (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        probe,
  input  logic        clear,
  input  logic        reference_lost,
  input  logic        feedback_silent,
  output logic        done,
  output logic        search_fail,
  output logic        unclean,
  output logic        probe_done,
  output logic        probe_clean,
  output logic [4:0]  band,
  output logic        force_low,
  output logic        force_high,
  output logic        count_start,
  output logic [10:0] count_cycles,
  input  logic        count_done,
  input  logic [11:0] count_value,
  input  logic        count_timed_out
);
  localparam logic [4:0]  SETTLE_STEP = 5'd7;    // 8 cycles after a band change
  localparam logic [4:0]  SETTLE_FORCE = 5'd15;  // 16 cycles after vi is forced
  localparam logic [10:0] BINARY_CYCLES = 11'd64;
  localparam logic [10:0] FINAL_CYCLES = 11'd128;
  localparam logic [10:0] PROBE_CYCLES = 11'd16;
  // A count whose window saw a clock gap is taken again, at most three times
  localparam logic [1:0]  RETAKE_LAST = 2'd3;
  // Both feedback edges are counted: two a feedback cycle at 16 f_ref
  localparam logic [11:0] BINARY_TARGET = 12'd128;
  localparam logic [11:0] FINAL_TARGET = 12'd256;
  localparam logic signed [13:0] FAIL_MARGIN = 14'sd8;   // four edges (two feedback cycles), doubled

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;
  typedef enum logic [2:0] {BINARY, FLOOR, NEXT, END_BAND, PROBE} stage_t;

  state_t      state;
  stage_t      stage;
  logic [4:0]  code;
  logic [2:0]  bit_index;
  logic [4:0]  settle_left;
  logic [11:0] floor_count;
  logic [11:0] next_count;
  logic        window_gap;
  logic [1:0]  retakes;
  logic        count_clean;

  // Errors against 256 and the local step
  logic signed [13:0] floor_error;
  logic signed [13:0] next_error;
  logic signed [13:0] floor_distance;
  logic signed [13:0] next_distance;
  logic signed [13:0] step;
  logic               take_next;
  logic [4:0]         kept_band;
  logic [11:0]        kept_count;
  logic signed [13:0] kept_distance;
  logic               bit_kept;
  logic [4:0]         binary_code;

  always_comb begin
    // A count is clean when no gap of either clock touched its window and it came back in time
    count_clean    = !window_gap && !reference_lost && !feedback_silent && !count_timed_out;
    // Keep the bit while the band is still too fast
    bit_kept       = count_value > BINARY_TARGET;
    binary_code    = bit_kept ? band : code;
    floor_error    = $signed({2'b00, floor_count}) - $signed({2'b00, FINAL_TARGET});
    next_error     = $signed({2'b00, next_count}) - $signed({2'b00, FINAL_TARGET});
    floor_distance = floor_error < 0 ? -floor_error : floor_error;
    next_distance  = next_error < 0 ? -next_error : next_error;
    step           = code == 5'd31 ? 14'sd0
                                   : $signed({2'b00, floor_count}) - $signed({2'b00, next_count});
    // Keep the floor code on a tie
    take_next      = code != 5'd31 && next_distance < floor_distance;
    kept_band      = take_next ? code + 5'd1 : code;
    kept_count     = take_next ? next_count : floor_count;
    kept_distance  = take_next ? next_distance : floor_distance;
  end

  // Binary steps, then c and c+1, then the end-band check
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      stage        <= BINARY;
      code         <= '0;
      bit_index    <= '0;
      settle_left  <= '0;
      floor_count  <= '0;
      next_count   <= '0;
      band         <= 5'd16;
      force_low    <= 1'b0;
      force_high   <= 1'b0;
      count_start  <= 1'b0;
      count_cycles <= BINARY_CYCLES;
      done         <= 1'b0;
      search_fail  <= 1'b0;
      unclean      <= 1'b0;
      probe_done   <= 1'b0;
      probe_clean  <= 1'b0;
      window_gap   <= 1'b0;
      retakes      <= '0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      probe_done  <= 1'b0;
      if (clear) search_fail <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            state        <= SETTLE;
            stage        <= BINARY;
            code         <= '0;
            bit_index    <= 3'd4;
            band         <= 5'b10000;
            settle_left  <= SETTLE_STEP;
            count_cycles <= BINARY_CYCLES;
            search_fail  <= 1'b0;
            unclean      <= 1'b0;
            retakes      <= '0;
          end else if (probe) begin
            // One short count to see both clocks run; the band is the one in use
            state        <= SETTLE;
            stage        <= PROBE;
            settle_left  <= SETTLE_STEP;
            count_cycles <= PROBE_CYCLES;
          end
        SETTLE:
          if (settle_left == '0) begin
            state       <= COUNT;
            count_start <= 1'b1;
            window_gap  <= 1'b0;
          end else begin
            settle_left <= settle_left - 5'd1;
          end
        COUNT:
          if (!count_done) begin
            // The watchdog's flag and the feedback's gaps reach this domain two cycles late;
            // the count comes back at least six cycles after its window closes
            if (reference_lost || feedback_silent) window_gap <= 1'b1;
          end else if (stage == PROBE) begin
            probe_done  <= 1'b1;
            probe_clean <= count_clean && count_value != '0;
            state       <= IDLE;
          end else if (!count_clean) begin
            // Discard the count and take it again, or give up: search_fail, not clean
            if (retakes == RETAKE_LAST) begin
              search_fail <= 1'b1;
              unclean     <= 1'b1;
              force_low   <= 1'b0;
              force_high  <= 1'b0;
              state       <= IDLE;
              done        <= 1'b1;
            end else begin
              retakes     <= retakes + 2'd1;
              state       <= SETTLE;
              settle_left <= stage == END_BAND ? SETTLE_FORCE : SETTLE_STEP;
            end
          end else begin
            retakes <= '0;
            case (stage)
              BINARY: begin
                code <= binary_code;
                if (bit_index == '0) begin
                  stage        <= FLOOR;
                  band         <= binary_code;
                  count_cycles <= FINAL_CYCLES;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  band      <= binary_code | (5'd1 << (bit_index - 3'd1));
                end
                state       <= SETTLE;
                settle_left <= SETTLE_STEP;
              end
              FLOOR: begin
                floor_count <= count_value;
                if (code == 5'd31) begin
                  state <= DECIDE;
                end else begin
                  stage       <= NEXT;
                  band        <= code + 5'd1;
                  state       <= SETTLE;
                  settle_left <= SETTLE_STEP;
                end
              end
              NEXT: begin
                next_count <= count_value;
                state      <= DECIDE;
              end
              default: begin
                // End band: fail if vi at its rail still leaves it on the wrong side
                search_fail <= band == 5'd0 ? count_value < FINAL_TARGET : count_value > FINAL_TARGET;
                force_low   <= 1'b0;
                force_high  <= 1'b0;
                state       <= IDLE;
                done        <= 1'b1;
              end
            endcase
          end
        DECIDE: begin
          band <= kept_band;
          if (kept_band == 5'd0 && kept_count < FINAL_TARGET) begin
            stage       <= END_BAND;
            force_high  <= 1'b1;
            state       <= SETTLE;
            settle_left <= SETTLE_FORCE;
          end else if (kept_band == 5'd31 && kept_count > FINAL_TARGET) begin
            stage       <= END_BAND;
            force_low   <= 1'b1;
            state       <= SETTLE;
            settle_left <= SETTLE_FORCE;
          end else begin
            // Fail beyond half a step plus four edges: 2|n - 256| > step + 8
            search_fail <= (kept_distance <<< 1) > step + FAIL_MARGIN;
            state       <= IDLE;
            done        <= 1'b1;
          end
        end
        default: state <= IDLE;
      endcase
    end
endmodule
