`timescale 1ns / 1ps

// Digital side of the Praxel modulator: wake-up sequencer, DWA element rotation
// and output encoder. pd clears every register at once, and after it falls two
// synchronizing flip-flops raise bias_en, the quantizer clock starts at cycle 8,
// the integrators leave reset at cycle 16 and data_valid rises at cycle 26. The
// thermometer code is taken on the falling edge, once the comparators have
// settled: the output code, the DWA selects and the pointer, which steps by the
// number of ones, all change there.
module praxel_logic #(
    parameter int RUN_CYCLE = 8,
    parameter int RELEASE_CYCLE = 16,
    parameter int VALID_CYCLE = 26
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] thermometer,
    output logic       bias_en,
    output logic       reset_n,
    output logic       run,
    output logic       data_valid,
    output logic [3:0] sel,
    output logic [2:0] code
);

  logic       synchronizer;
  logic       quantizer_on;
  logic       converting;
  logic [4:0] cycle;
  logic [1:0] pointer;
  logic [2:0] ones;

  function automatic logic [2:0] count_ones(input logic [3:0] bits);
    return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
  endfunction

  assign ones = count_ones(thermometer);

  // wake-up sequence
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      synchronizer <= 1'b0;
      bias_en <= 1'b0;
      cycle <= '0;
      reset_n <= 1'b0;
      quantizer_on <= 1'b0;
      converting <= 1'b0;
      data_valid <= 1'b0;
    end else begin
      synchronizer <= 1'b1;
      bias_en <= synchronizer;
      if (bias_en && cycle != 5'(VALID_CYCLE)) cycle <= cycle + 5'd1;
      if (cycle == 5'(RUN_CYCLE - 3)) quantizer_on <= 1'b1;
      if (cycle == 5'(RELEASE_CYCLE - 3)) begin
        reset_n <= 1'b1;
        converting <= 1'b1;
      end
      if (cycle == 5'(VALID_CYCLE - 3)) data_valid <= 1'b1;
    end
  end

  // run gates the quantizer clock with an AND, so it changes only while the
  // clock is low
  always_ff @(negedge clk or posedge pd) begin
    if (pd) run <= 1'b0;
    else run <= quantizer_on;
  end

  // Code, selects and pointer move together on the falling edge, when the
  // thermometer code has been still since the comparators decided. Each
  // select leaves a flip-flop and changes at most once a period, so it never
  // glitches while the comparators resolve one after another. Elements
  // pointer .. pointer + ones - 1 are selected, which keeps the selection
  // contiguous even for a code with a bubble. Two of the four elements are
  // on until the loop converts.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      code <= '0;
      sel <= 4'b0101;
      pointer <= '0;
    end else begin
      code <= ones - 3'd2;
      if (converting) begin
        for (int element = 0; element < 4; element++)
          sel[element] <= {1'b0, 2'(element) - pointer} < ones;
        pointer <= pointer + ones[1:0];
      end
    end
  end

endmodule
