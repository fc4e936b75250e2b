// Register block
`timescale 1ns/1fs

module register_block (
  input  logic       clock,
  input  logic       reset_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // control
  output logic       run,
  output logic       relock,
  output logic       band_override,
  output logic       bist_request,
  input  logic       bist_taken,
  output logic       clear_flags,
  output logic [4:0] override_band,
  output logic [7:0] ref_freq,
  // status
  input  logic       lock,
  input  logic       lost_lock,
  input  logic       search_fail,
  input  logic       bist_fail,
  input  logic       bist_done,
  input  logic       ref_lost,
  input  logic       busy,
  input  logic       vi_outside,
  input  logic [4:0] band,
  input  logic [4:0] bist_band,
  input  logic [4:0] bist_cause,
  // pump table
  output logic [3:0] code_i,
  output logic [3:0] code_p
);
`include "pump_table.svh"

  localparam logic [3:0] ADDRESS_CONTROL = 4'd0;
  localparam logic [3:0] ADDRESS_STATUS = 4'd1;
  localparam logic [3:0] ADDRESS_OVERRIDE = 4'd2;
  localparam logic [3:0] ADDRESS_BAND = 4'd3;
  localparam logic [3:0] ADDRESS_REF_FREQ = 4'd4;
  localparam logic [3:0] ADDRESS_BIST_BAND = 4'd5;
  localparam logic [3:0] ADDRESS_BIST_CAUSE = 4'd6;

  logic [7:0] pump_table [0:7];
  logic [7:0] table_word;
  logic [7:0] code_word;

  // Writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      run           <= 1'b1;
      relock        <= 1'b1;
      band_override <= 1'b0;
      bist_request  <= 1'b0;
      clear_flags   <= 1'b0;
      override_band <= 5'd16;
      ref_freq      <= 8'd240;
      for (int entry = 0; entry < 8; entry++)
        pump_table[entry] <= {PUMP_CODE_I[entry], PUMP_CODE_P[entry]};
    end else begin
      clear_flags <= 1'b0;
      if (bist_taken) bist_request <= 1'b0;
      if (we) begin
        if (addr[3]) begin
          pump_table[addr[2:0]] <= wdata;
        end else begin
          case (addr)
            ADDRESS_CONTROL: begin
              run           <= wdata[0];
              relock        <= wdata[1];
              band_override <= wdata[2];
              // Keep a pending start until the sequencer takes it
              if (wdata[3]) bist_request <= 1'b1;
              clear_flags   <= wdata[4];
            end
            ADDRESS_OVERRIDE: override_band <= wdata[4:0];
            ADDRESS_REF_FREQ: ref_freq <= wdata;
            default: ;
          endcase
        end
      end
    end

  // Reads
  assign table_word = pump_table[addr[2:0]];

  always_comb
    case (addr)
      ADDRESS_CONTROL:    rdata = {3'b000, 1'b0, bist_request, band_override, relock, run};
      ADDRESS_STATUS:     rdata = {vi_outside, busy, ref_lost, bist_done, bist_fail,
                                   search_fail, lost_lock, lock};
      ADDRESS_OVERRIDE:   rdata = {3'b000, override_band};
      ADDRESS_BAND:       rdata = {3'b000, band};
      ADDRESS_REF_FREQ:   rdata = ref_freq;
      ADDRESS_BIST_BAND:  rdata = {bist_fail, 2'b00, bist_band};
      ADDRESS_BIST_CAUSE: rdata = {3'b000, bist_cause};
      4'd7:               rdata = 8'h00;
      default:            rdata = table_word;
    endcase

  // Pump codes of the band in use
  assign code_word = pump_table[band[4:2]];
  assign code_i    = code_word[7:4];
  assign code_p    = code_word[3:0];
endmodule
