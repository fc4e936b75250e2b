// Band coverage self-test
`timescale 1ns/1fs

module self_test (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        clear,
  input  logic [7:0]  ref_freq,
  output logic        done,
  output logic [4:0]  band,
  output logic        force_low,
  output logic        force_high,
  output logic        count_start,
  input  logic        count_done,
  input  logic [11:0] count_value,
  input  logic        count_timed_out,
  output logic        bist_done,
  output logic        bist_fail,
  output logic [4:0]  bist_band,
  output logic [4:0]  bist_cause
);
  localparam logic [4:0]  SETTLE_FORCE = 5'd15;      // 16 cycles after vi is forced
  localparam logic [19:0] REACH_HIGH = 20'd256000;   // n·ref_freq at 1000 MHz
  localparam logic [19:0] REACH_LOW = 20'd230400;    // n·ref_freq at 900 MHz

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CHECK} state_t;

  state_t      state;
  logic        high_side;
  logic [4:0]  settle_left;
  logic [11:0] low_count;
  logic [11:0] high_count;
  logic [11:0] previous_low;
  logic [11:0] previous_high;
  logic        band_timed_out;

  // Checks of the band just counted against the one before
  logic [19:0]        reach;
  logic signed [15:0] overlap;
  logic signed [15:0] step;
  logic [4:0]         causes;

  always_comb begin
    // One multiplier: band 0 at vhi, band 31 at vlo
    reach        = (band == 5'd0 ? high_count : low_count) * ref_freq;
    overlap      = $signed({4'b0, high_count}) - $signed({4'b0, previous_low});
    step         = $signed({4'b0, previous_low}) - $signed({4'b0, low_count});
    causes[0]    = band != 5'd0 && (low_count >= previous_low || high_count >= previous_high);
    causes[1]    = band != 5'd0 && (overlap <<< 2) < step;
    causes[2]    = band == 5'd31 && reach > REACH_LOW;
    causes[3]    = band == 5'd0 && reach < REACH_HIGH;
    causes[4]    = band_timed_out;
  end

  // Sweep bands 0..31 at vlo, then vhi
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state          <= IDLE;
      high_side      <= 1'b0;
      settle_left    <= '0;
      low_count      <= '0;
      high_count     <= '0;
      previous_low   <= '0;
      previous_high  <= '0;
      band_timed_out <= 1'b0;
      band           <= '0;
      force_low      <= 1'b0;
      force_high     <= 1'b0;
      count_start    <= 1'b0;
      done           <= 1'b0;
      bist_done      <= 1'b0;
      bist_fail      <= 1'b0;
      bist_band      <= '0;
      bist_cause     <= '0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (clear) begin
        bist_done  <= 1'b0;
        bist_fail  <= 1'b0;
        bist_band  <= '0;
        bist_cause <= '0;
      end
      case (state)
        IDLE:
          if (start) begin
            state          <= SETTLE;
            band           <= '0;
            high_side      <= 1'b0;
            force_low      <= 1'b1;
            settle_left    <= SETTLE_FORCE;
            band_timed_out <= 1'b0;
            bist_done      <= 1'b0;
            bist_fail      <= 1'b0;
            bist_band      <= '0;
            bist_cause     <= '0;
          end
        SETTLE:
          if (settle_left == '0) begin
            state       <= COUNT;
            count_start <= 1'b1;
          end else begin
            settle_left <= settle_left - 5'd1;
          end
        COUNT:
          if (count_done) begin
            if (count_timed_out) band_timed_out <= 1'b1;
            if (!high_side) begin
              low_count   <= count_value;
              high_side   <= 1'b1;
              force_low   <= 1'b0;
              force_high  <= 1'b1;
              state       <= SETTLE;
              settle_left <= SETTLE_FORCE;
            end else begin
              high_count <= count_value;
              force_high <= 1'b0;
              state      <= CHECK;
            end
          end
        CHECK: begin
          // Keep the first failing band and its causes
          if (causes != '0 && !bist_fail) begin
            bist_fail  <= 1'b1;
            bist_band  <= band;
            bist_cause <= causes;
          end
          previous_low   <= low_count;
          previous_high  <= high_count;
          band_timed_out <= 1'b0;
          if (band == 5'd31) begin
            state     <= IDLE;
            done      <= 1'b1;
            bist_done <= 1'b1;
          end else begin
            band        <= band + 5'd1;
            high_side   <= 1'b0;
            force_low   <= 1'b1;
            state       <= SETTLE;
            settle_left <= SETTLE_FORCE;
          end
        end
        default: state <= IDLE;
      endcase
    end
endmodule
