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

  real    bank_ff[8];
  real    settling;
  real    offset_ff;
  real    sensor_ff;
  integer count;
  real    stimulus_ff[];
  integer expected[];

  logic   differential = 1'b0;
  real    msb_ff;
  real    excn_ratio;
  real    diff_settling;
  real    diff_offset_ff;
  real    first_ff;
  real    second_ff;
  integer diff_count;
  real    diff_first_ff[];
  real    diff_second_ff[];
  integer diff_expected[];

  sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // model front end, the decision equations of dricap/model.py without noise
  function automatic logic decide(input logic [7:0] trial);
    real array_ff;
    real msb_term_ff;
    array_ff = 0.0;
    for (int k = 0; k < 7; k++) if (trial[k] === 1'b1) array_ff += bank_ff[k];
    if (!differential) begin
      if (trial[7] === 1'b1) array_ff += bank_ff[7];
      return (sensor_ff - array_ff) * (1.0 - settling) - offset_ff > 0.0;
    end
    // bank 7 is driven inverted in DIFF mode, so it moves its charge while sel7 is low
    msb_term_ff = trial[7] === 1'b0 ? msb_ff : 0.0;
    return (first_ff - excn_ratio * second_ff + msb_term_ff - array_ff) * (1.0 - diff_settling)
           - diff_offset_ff > 0.0;
  endfunction

  always @(posedge clk) #50 cmp = decide(sel);

  task automatic read_stimuli();
    string  path;
    integer file;
    real    value_ff;
    real    other_ff;
    integer value_code;
    string  rest;
    if (!$value$plusargs("stimuli=%s", path)) $fatal(1, "no +stimuli= file given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int k = 0; k < 8; k++)
      if ($fscanf(file, "%f", bank_ff[k]) != 1) $fatal(1, "%s: bank %0d unreadable", path, k);
    if ($fscanf(file, "%f", settling) != 1) $fatal(1, "%s: settling unreadable", path);
    if ($fscanf(file, "%f", offset_ff) != 1) $fatal(1, "%s: offset unreadable", path);
    if ($fscanf(file, "%d", count) != 1 || count < 256) $fatal(1, "%s: too few stimuli", path);
    stimulus_ff = new[count];
    expected = new[count];
    // icarus cannot scan into a dynamic array element, so each line goes through locals
    for (int i = 0; i < count; i++) begin
      if ($fscanf(file, "%f %d", value_ff, value_code) != 2 || value_code < 0 || value_code > 255)
        $fatal(1, "%s: stimulus %0d unreadable", path, i);
      stimulus_ff[i] = value_ff;
      expected[i] = value_code;
    end

    // DIFF section
    if ($fscanf(file, "%f", msb_ff) != 1 || !(msb_ff > 0.0)) $fatal(1, "%s: DIFF bank 7 charge unreadable", path);
    if ($fscanf(file, "%f", excn_ratio) != 1) $fatal(1, "%s: EXCN ratio unreadable", path);
    if ($fscanf(file, "%f", diff_settling) != 1 || !(diff_settling > -1.0 && diff_settling < 1.0))
      $fatal(1, "%s: DIFF settling unreadable", path);
    if ($fscanf(file, "%f", diff_offset_ff) != 1) $fatal(1, "%s: DIFF offset unreadable", path);
    if ($fscanf(file, "%d", diff_count) != 1 || diff_count < 256) $fatal(1, "%s: too few DIFF stimuli", path);
    diff_first_ff = new[diff_count];
    diff_second_ff = new[diff_count];
    diff_expected = new[diff_count];
    for (int i = 0; i < diff_count; i++) begin
      if ($fscanf(file, "%f %f %d", value_ff, other_ff, value_code) != 3 || value_ff < 0.0 || other_ff < 0.0
          || value_code < 0 || value_code > 255)
        $fatal(1, "%s: DIFF stimulus %0d unreadable", path, i);
      diff_first_ff[i] = value_ff;
      diff_second_ff[i] = other_ff;
      diff_expected[i] = value_code;
    end
    if ($fscanf(file, "%s", rest) == 1) $fatal(1, "%s: text after the DIFF stimuli", path);
    $fclose(file);
  endtask

  task automatic check_known(input string where);
    if ((^{sel, code, done}) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown output %s: sel %b code %b done %b", where, sel, code, done);
    end
  endtask

  task automatic approximate(input logic [7:0] want, input string label);
    @(posedge clk);
    start = 1'b1;
    @(negedge clk);
    #10 start = 1'b0;
    if (done !== 1'b0 || sel !== 8'h80) begin
      failures = failures + 1;
      $display("start of %s: sel %h done %b", label, sel, done);
    end
    repeat (8) @(negedge clk);
    #10;
    conversions = conversions + 1;
    if (done !== 1'b1 || code !== want) begin
      failures = failures + 1;
      $display("%s read %0d, model %0d, done %b", label, code, want, done);
    end
    @(negedge clk);
    #10;
    if (code !== want || done !== 1'b1) begin
      failures = failures + 1;
      $display("result of %s not held", label);
    end
  endtask

  task automatic convert(input integer index);
    differential = 1'b0;
    sensor_ff = stimulus_ff[index];
    approximate(expected[index], $sformatf("sensor %g fF", sensor_ff));
  endtask

  task automatic convert_diff(input integer index);
    differential = 1'b1;
    first_ff = diff_first_ff[index];
    second_ff = diff_second_ff[index];
    approximate(diff_expected[index], $sformatf("DIFF pair %g, %g fF", first_ff, second_ff));
  endtask

  initial begin
    read_stimuli();
    sensor_ff = 0.0;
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

    for (integer index = 0; index < count; index = index + 1) convert(index);

    // reset in the middle of a conversion
    sensor_ff = stimulus_ff[200];
    @(posedge clk) start = 1'b1;
    @(negedge clk) #10 start = 1'b0;
    repeat (3) @(negedge clk);
    #300 rst_n = 1'b0;
    #10 check_known("mid-conversion reset");
    if (sel !== 8'h00 || done !== 1'b0) failures = failures + 1;
    #300 rst_n = 1'b1;
    convert(77);

    for (integer index = 0; index < diff_count; index = index + 1) convert_diff(index);

    $display("failures = %0d", failures);
    $display("conversions = %0d", conversions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
