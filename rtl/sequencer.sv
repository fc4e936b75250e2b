// Start-up sequencer
`timescale 1ns/1fs

module sequencer (
  input  logic       clock,
  input  logic       reset_n,
  // control
  input  logic       run,
  input  logic       relock,
  input  logic       band_override,
  input  logic [4:0] override_band,
  input  logic       bist_request,
  output logic       bist_taken,
  input  logic       clear_flags,
  // band search
  output logic       search_start,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       search_unclean,
  output logic       probe_start,
  input  logic       probe_done,
  input  logic       probe_clean,
  input  logic [4:0] search_band,
  input  logic       search_force_low,
  input  logic       search_force_high,
  // self-test
  output logic       test_start,
  input  logic       test_done,
  input  logic [4:0] test_band,
  input  logic       test_force_low,
  input  logic       test_force_high,
  // lock detector
  input  logic       lost_event,
  output logic       lock_enable,
  // analog controls
  output logic       en,
  output logic [4:0] band,
  output logic       cp_en,
  output logic       preset,
  output logic       force_lo,
  output logic       force_hi,
  output logic       busy,
  output logic       testing
);
  localparam logic [5:0] BIAS_LAST = 6'd63;     // 64 cycles for the bias
  localparam logic [5:0] OVERRIDE_LAST = 6'd7;  // 8 cycles for a band change

  typedef enum logic [2:0] {
    OFF         = 3'd0,
    BIAS        = 3'd1,
    IDLE        = 3'd2,
    SEARCH      = 3'd3,
    RELEASE     = 3'd4,
    LOCK_DETECT = 3'd5,
    BIST        = 3'd6
  } state_t;

  state_t     state;
  logic [5:0] wait_count;
  logic       overriding;
  logic       failed_hold;
  logic       clock_wait;
  logic       probing;
  logic [4:0] band_in_use;

  // Walk the sequence
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= OFF;
      wait_count   <= '0;
      overriding   <= 1'b0;
      failed_hold  <= 1'b0;
      clock_wait   <= 1'b0;
      probing      <= 1'b0;
      band_in_use  <= 5'd16;
      search_start <= 1'b0;
      probe_start  <= 1'b0;
      test_start   <= 1'b0;
      bist_taken   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      probe_start  <= 1'b0;
      test_start   <= 1'b0;
      bist_taken   <= 1'b0;
      if (probe_done) probing <= 1'b0;
      case (state)
        OFF: begin
          state      <= BIAS;
          wait_count <= '0;
        end
        BIAS:
          if (wait_count == BIAS_LAST) state <= IDLE;
          else                         wait_count <= wait_count + 6'd1;
        IDLE:
          // Hold the preset after a failed search until run falls or the flags clear
          if (failed_hold) begin
            if (!run || clear_flags) failed_hold <= 1'b0;
          end else if (clock_wait) begin
            // Wait for both clocks: probe counts until one is clean and not zero
            if (!run)                            clock_wait <= 1'b0;
            else if (probe_done && probe_clean)  clock_wait <= 1'b0;
            else if (!probing && !probe_done) begin
              probe_start <= 1'b1;
              probing     <= 1'b1;
            end
          end else if (probing) begin
            // A probe still running after run fell: the counter is busy until it ends
          end else if (bist_request) begin
            state      <= BIST;
            test_start <= 1'b1;
            bist_taken <= 1'b1;
          end else if (run) begin
            state        <= SEARCH;
            overriding   <= band_override;
            wait_count   <= '0;
            search_start <= !band_override;
            if (band_override) band_in_use <= override_band;
          end
        SEARCH:
          if (overriding) begin
            if (wait_count != OVERRIDE_LAST) wait_count <= wait_count + 6'd1;
            else if (run)                    state <= RELEASE;
            else                             state <= IDLE;
          end else if (search_done) begin
            // A search that failed on clean counts holds; one that gave up on a clock gap
            // waits for both clocks and searches again
            band_in_use <= search_band;
            failed_hold <= search_fail && !search_unclean;
            clock_wait  <= search_fail && search_unclean;
            if (run && !search_fail) state <= RELEASE;
            else                     state <= IDLE;
          end
        RELEASE:
          state <= LOCK_DETECT;
        LOCK_DETECT:
          if (!run) begin
            state <= IDLE;
          end else if (bist_request) begin
            state      <= BIST;
            test_start <= 1'b1;
            bist_taken <= 1'b1;
          end else if (lost_event && relock) begin
            // Search again once both clocks run
            state      <= IDLE;
            clock_wait <= 1'b1;
          end
        BIST:
          if (test_done) state <= IDLE;
        default: state <= OFF;
      endcase
    end

  // Drive the analog controls from the state
  logic searching;
  logic forcing;

  assign searching   = state == SEARCH && !overriding;
  assign testing     = state == BIST;
  assign force_lo    = (searching && search_force_low) || (testing && test_force_low);
  assign force_hi    = (searching && search_force_high) || (testing && test_force_high);
  assign forcing     = force_lo || force_hi;
  assign en          = state != OFF;
  assign band        = testing ? test_band : searching ? search_band : band_in_use;
  assign preset      = (state == BIAS || state == IDLE || state == SEARCH) && !forcing;
  assign cp_en       = state == RELEASE || state == LOCK_DETECT;
  assign lock_enable = state == LOCK_DETECT;
  assign busy        = state != LOCK_DETECT && state != IDLE;
endmodule
