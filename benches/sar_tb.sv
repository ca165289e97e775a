`timescale 1ns / 1ps

module sar_tb;

  localparam real PERIOD = 2000.0;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp;
  logic [7:0] sel;
  logic [7:0] code;
  logic       done;

  integer failures = 0;
  integer conversions = 0;
  integer unknown_outputs = 0;
  integer sensor_units;

  sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // behavioural front end: sensor of sensor_units + 1/2 against the selected array
  always @(posedge clk) #50 cmp = (sensor_units >= sel);

  task automatic check_known(input string where);
    if ((^{sel, code, done}) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown output %s: sel %b code %b done %b", where, sel, code, done);
    end
  endtask

  task automatic convert(input integer units);
    sensor_units = units;
    @(posedge clk);
    start = 1'b1;
    @(negedge clk);
    #10 start = 1'b0;
    if (done !== 1'b0 || sel !== 8'h80) begin
      failures = failures + 1;
      $display("start of %0d: sel %h done %b", units, sel, done);
    end
    repeat (8) @(negedge clk);
    #10;
    conversions = conversions + 1;
    if (done !== 1'b1 || code !== units[7:0]) begin
      failures = failures + 1;
      $display("sensor %0d read %0d, done %b", units, code, done);
    end
    @(negedge clk);
    #10;
    if (code !== units[7:0] || done !== 1'b1) begin
      failures = failures + 1;
      $display("result of %0d not held", units);
    end
  endtask

  initial begin
    sensor_units = 0;
    cmp = 1'b0;

    // reset asserted before any clock edge, then released with the clock running
    #5 rst_n = 1'b0;
    #1 check_known("in reset");
    repeat (2) @(negedge clk);
    check_known("after clocks in reset");
    #300 rst_n = 1'b1;
    @(negedge clk);
    #10 check_known("after reset");
    if (done !== 1'b0 || code !== 8'h00 || sel !== 8'h00) begin
      failures = failures + 1;
      $display("reset state: sel %h code %h done %b", sel, code, done);
    end

    for (integer units = 0; units < 256; units = units + 1) convert(units);

    // reset in the middle of a conversion
    sensor_units = 200;
    @(posedge clk) start = 1'b1;
    @(negedge clk) #10 start = 1'b0;
    repeat (3) @(negedge clk);
    #300 rst_n = 1'b0;
    #10 check_known("mid-conversion reset");
    if (sel !== 8'h00 || done !== 1'b0) failures = failures + 1;
    #300 rst_n = 1'b1;
    convert(77);

    $display("failures = %0d", failures);
    $display("conversions = %0d", conversions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
