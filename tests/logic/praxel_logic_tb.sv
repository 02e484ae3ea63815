`timescale 1ns / 1ps

// Self-checking testbench of praxel_logic: reset state, wake-up timing, a known
// DWA trace, random codes against a reference model, and power-down mid-run.
module praxel_logic_tb;

  localparam real PERIOD = 31.25;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [3:0] thermometer = 4'b0000;
  logic       bias_en, reset_n, run, data_valid;
  logic [3:0] sel;
  logic [2:0] code;

  int failures = 0;
  int unknown_outputs = 0;
  int edges = 0;
  bit clock_on = 1'b0;

  praxel_logic dut (.*);

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) edges++;

  // selects change only on the falling edge, once a period
  realtime last_fall = 0;
  always @(negedge clk) last_fall = $realtime;
  always @(sel)
    if (!pd && $realtime - last_fall > 1.0) begin
      failures++;
      $display("FAIL sel changed %0.3f ns after the falling edge at %0t", $realtime - last_fall, $time);
    end

  function automatic logic [3:0] thermometer_of(input int value);
    return 4'((1 << (value + 2)) - 1);
  endfunction

  function automatic logic [3:0] model_sel(input int pointer, input int value);
    logic [3:0] bits = '0;
    for (int k = 0; k < value + 2; k++) bits[(pointer + k) % 4] = 1'b1;
    return bits;
  endfunction

  task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0h, expected %0h at %0t", what, got, want, $time);
    end
  endtask

  task automatic count_unknown();
    logic [10:0] outputs = {bias_en, reset_n, run, data_valid, sel, code};
    for (int k = 0; k < 11; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_outputs++;
  endtask

  // The quantizer gives no ones while waking, so the pointer stays at 0.
  task automatic wake();
    thermometer = 4'b0000;
    @(negedge clk);
    #3 pd = 1'b0;
    edges = 0;
    while (!data_valid) begin
      @(posedge clk);
      #1;
      check("bias_en", bias_en, edges >= 2);
      check("reset_n", reset_n, edges >= 16);
      check("run", run, edges >= 9);
      check("data_valid", data_valid, edges >= 26);
      count_unknown();
      if (edges > 40) begin
        failures++;
        $display("FAIL data_valid never rose");
        break;
      end
    end
    check("wake edges", edges, 26);
  endtask

  int trace_file, value, pointer;
  logic [3:0] want_sel;
  string line;

  initial begin
    // reset state, with the clock stopped as in power-down
    #1 pd = 1'b1;
    #100;
    count_unknown();
    check("pd outputs", {bias_en, reset_n, run, data_valid, code}, 9'b0);
    check("pd sel", sel, 4'b0101);
    clock_on = 1'b1;
    #200;
    count_unknown();
    check("pd outputs, clocked", {bias_en, reset_n, run, data_valid}, 4'b0);

    wake();

    // known trace
    trace_file = $fopen("tests/cases/dwa_trace.txt", "r");
    if (trace_file == 0) begin
      $display("FAIL tests/cases/dwa_trace.txt is missing");
      failures++;
    end else begin
      while ($fgets(line, trace_file)) begin
        if (line.len() < 2 || line[0] == "#") continue;
        if ($sscanf(line, "%d %b", value, want_sel) != 2) begin
          $display("FAIL unreadable trace line: %s", line);
          failures++;
          continue;
        end
        @(posedge clk);
        #2 thermometer = thermometer_of(value);
        @(negedge clk);
        #(PERIOD / 2 - 1) check($sformatf("trace sel, code %0d", value), sel, want_sel);
        check("trace code", code, value[2:0]);
      end
      $fclose(trace_file);
    end

    // random codes against the model, pointer known from the trace's end
    pd = 1'b1;
    #50 wake();
    pointer = 0;
    for (int n = 0; n < 2000; n++) begin
      value = $urandom_range(4, 0) - 2;
      @(posedge clk);
      #2 thermometer = thermometer_of(value);
      @(negedge clk);
      #(PERIOD / 2 - 1) check($sformatf("random sel %0d", n), sel, model_sel(pointer, value));
      check("random code", code, value[2:0]);
      pointer = (pointer + value + 2) % 4;
      if (n % 100 == 0) count_unknown();
    end

    // power-down mid-run clears everything at once
    #5 pd = 1'b1;
    #1 check("pd again", {bias_en, reset_n, run, data_valid, code}, 9'b0);
    count_unknown();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
