// Successive-approximation search for the driver's 6-bit common-mode trim, and the
// register that holds the code. A search switches the comparator and the search load
// on, tries each bit of the offset-binary code from the MSB down for a fixed number of
// clocks, and strobes the comparator at the end of each trial to keep or clear the bit.
// Between searches the code can be written from code_in, so a code found at test can
// be restored at power-up. A written code is followed by a settling phase as long as the
// MSB trial, with the search load on and the comparator idle, because with light loads
// the driver can otherwise hold an untrimmed common mode from before the write.

// Under d_cosim, Icarus's default unit of 1 s left every output at its initial value.
`timescale 1ns / 1ps

module renflo_trim_sar #(
    parameter int TRIAL_CLOCKS = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic       cmp,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic       enable,
    output logic       strobe
);

  localparam int COUNT_WIDTH = $clog2(2 * TRIAL_CLOCKS);
  localparam int STROBE_CLOCKS = 4;

  initial begin
    if (TRIAL_CLOCKS < 2 * STROBE_CLOCKS)
      $fatal(1, "renflo_trim_sar: TRIAL_CLOCKS must be at least %0d", 2 * STROBE_CLOCKS);
  end

  logic                   reset_meta, reset_sync_n;
  logic                   start_last;
  logic                   settling;
  logic [2:0]             bit_index;
  logic [COUNT_WIDTH-1:0] remaining;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // A search starts on a rising edge of start. start_last resets high, so a start
  // held through reset does not begin a search when reset is released.
  wire begin_search = start && !start_last && !busy;
  wire trial_end    = busy && remaining == '0;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      code       <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      strobe     <= 1'b0;
      start_last <= 1'b1;
      settling   <= 1'b0;
      bit_index  <= '0;
      remaining  <= '0;
    end else begin
      start_last <= start;

      if (begin_search) begin
        // The MSB trial is offset 6'b100000, which is code 0. It runs twice as long
        // because the search load and the comparator switch on with it.
        code      <= '0;
        busy      <= 1'b1;
        done      <= 1'b0;
        bit_index <= 3'd5;
        remaining <= COUNT_WIDTH'(2 * TRIAL_CLOCKS - 1);
      end else if (load && !busy) begin
        code      <= code_in;
        busy      <= 1'b1;
        done      <= 1'b0;
        settling  <= 1'b1;
        remaining <= COUNT_WIDTH'(2 * TRIAL_CLOCKS - 1);
      end else if (trial_end && settling) begin
        busy     <= 1'b0;
        done     <= 1'b1;
        settling <= 1'b0;
      end else if (trial_end) begin
        // cmp high means the output common mode is above AGND, so the trial bit of
        // the offset-binary code is cleared. The code's MSB is that bit inverted.
        code[bit_index] <= (bit_index == 3'd5) ? cmp : !cmp;
        strobe          <= 1'b0;
        if (bit_index == '0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          code[bit_index - 3'd1] <= 1'b1;
          bit_index              <= bit_index - 3'd1;
          remaining              <= COUNT_WIDTH'(TRIAL_CLOCKS - 1);
        end
      end else if (busy) begin
        remaining <= remaining - 1'b1;
        if (remaining == COUNT_WIDTH'(STROBE_CLOCKS) && !settling)
          strobe <= 1'b1;
      end
    end
  end

  assign enable = busy;

endmodule

// d_cosim takes one packed input vector and one packed output vector.
module renflo_trim #(
    parameter int TRIAL_CLOCKS = 256
) (
    input  logic [10:0] pins_in,
    output logic [9:0]  pins_out
);

  renflo_trim_sar #(.TRIAL_CLOCKS(TRIAL_CLOCKS)) sar (
      .clk    (pins_in[0]),
      .rst_n  (pins_in[1]),
      .start  (pins_in[2]),
      .load   (pins_in[3]),
      .cmp    (pins_in[4]),
      .code_in(pins_in[10:5]),
      .code   (pins_out[5:0]),
      .busy   (pins_out[6]),
      .done   (pins_out[7]),
      .enable (pins_out[8]),
      .strobe (pins_out[9])
  );

endmodule
